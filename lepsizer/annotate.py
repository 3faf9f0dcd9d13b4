"""Copies of the xschem schematics with the sized values of build/sizing.json written in."""

import json
import re
from pathlib import Path

# a value xschem reads back unchanged without quotes or escapes
PLAIN = re.compile(r'^[^\s;"\\{}=]+$')
BLANKS = " \t\n;"


class AnnotateError(ValueError):
    pass


def load(path):
    """{cell: {instance: {attribute: value}}} of a sizing file, or AnnotateError."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise AnnotateError(f"sizing file {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise AnnotateError(f"cannot read sizing file {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise AnnotateError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict) or not record:
        raise AnnotateError(f"{path} holds no object of cells")

    cells = {}
    for cell, entry in record.items():
        instances = entry.get("instances") if isinstance(entry, dict) else None
        if not isinstance(instances, dict):
            raise AnnotateError(f"{path}: cell {cell} has no \"instances\" object")
        for instance, attributes in instances.items():
            if not isinstance(attributes, dict):
                raise AnnotateError(f"{path}: {cell} instance {instance} is not an object of attributes")
            for attribute, value in attributes.items():
                where = f"{path}: {cell} instance {instance} attribute {attribute}"
                if not PLAIN.match(attribute) or attribute == "name":
                    raise AnnotateError(f"{where} cannot be set")
                if not isinstance(value, str):
                    raise AnnotateError(f"{where} is {json.dumps(value)}, not a string")
                if not PLAIN.match(value):
                    raise AnnotateError(f"{where} is '{value}', which needs quotes or escapes in xschem")
        cells[cell] = instances
    return cells


def unescape(text, start, end):
    """A {...} body of an xschem file as xschem reads it, with the file offset of each character."""
    characters, offsets = [], []
    position = start
    while position < end:
        offsets.append(position)
        if text[position] == "\\" and position + 1 < end:
            position += 1
        characters.append(text[position])
        position += 1
    return "".join(characters), offsets


def closing(text, position, source):
    """Offset of the } that closes the { at position."""
    start = position
    position += 1
    while position < len(text):
        if text[position] == "\\":
            position += 2
            continue
        if text[position] == "}":
            return position
        position += 1
    line = text.count("\n", 0, start) + 1
    raise AnnotateError(f"{source}:{line}: the {{ here is never closed")


def instance_records(text, source):
    """(line, [(start, end) of each {...} body]) of each top-level C record; embedded symbols are skipped."""
    records, depth, position = [], 0, 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        kind, line, bodies = text[position], text.count("\n", 0, position) + 1, []
        position += 1

        # words and {...} bodies up to the end of the record's line
        while position < len(text) and text[position] != "\n":
            if text[position] == "{":
                end = closing(text, position, source)
                bodies.append((position + 1, end))
                position = end
            position += 1

        if kind == "[":
            depth += 1
        elif kind == "]":
            depth -= 1
        elif kind == "C" and depth == 0:
            records.append((line, bodies))
    return records


def word_end(text, position, key):
    """End of the key or value that starts at position, as xschem's get_tok_value reads it."""
    quote = escape = False
    while position < len(text):
        character = text[position]
        if key and character == "=":
            break
        if character in BLANKS and not quote and not escape:
            break
        if character == '"' and not escape:
            quote = not quote
        escape = character == "\\" and not escape
        position += 1
    return position


def attributes(text):
    """(key, start, end) of each key=value of a property string; the value is text[start:end]."""
    found, position = [], 0
    while position < len(text):
        if text[position] in BLANKS:
            position += 1
            continue
        start = position
        position = word_end(text, position, key=True)
        key = text[start:position]

        # blanks may stand on either side of the =
        while position < len(text) and text[position] in BLANKS:
            position += 1
        if position < len(text) and text[position] == "=":
            position += 1
            while position < len(text) and text[position] in BLANKS:
                position += 1
            end = word_end(text, position, key=False)
            found.append((key, position, end))
            position = end
    return found


def bare(value):
    """A value without its unescaped quotes and backslashes, as xschem reads names."""
    characters, escape = [], False
    for character in value:
        if escape or character not in '"\\':
            characters.append(character)
        escape = character == "\\" and not escape
    return "".join(characters)


def annotate_text(text, instances, source):
    """Schematic text with each named instance's attributes replaced; everything else byte for byte."""
    found = {}
    for line, bodies in instance_records(text, source):
        if len(bodies) != 2:
            raise AnnotateError(f"{source}:{line}: cannot read this instance")
        start, end = bodies[1]
        properties, offsets = unescape(text, start, end)
        offsets.append(end)
        spans = attributes(properties)
        names = [bare(properties[low:high]) for key, low, high in spans if key == "name"]
        if not names:
            continue
        if len(names) > 1:
            raise AnnotateError(f"{source}:{line}: an instance with {len(names)} names")
        if names[0] in found:
            raise AnnotateError(f"{source}: instance {names[0]} is drawn twice")
        found[names[0]] = [(key, offsets[low], offsets[high]) for key, low, high in spans]

    replacements = []
    for instance, values in instances.items():
        if instance not in found:
            raise AnnotateError(f"{source} has no instance {instance}")
        for attribute, value in values.items():
            spans = [(low, high) for key, low, high in found[instance] if key == attribute]
            if not spans:
                raise AnnotateError(f"{source}: instance {instance} has no attribute {attribute}")
            if len(spans) > 1:
                raise AnnotateError(f"{source}: instance {instance} holds attribute {attribute} {len(spans)} times")
            low, high = spans[0]
            old = text[low:high]
            # a quoted value stays quoted
            if len(old) >= 2 and old[0] == old[-1] == '"':
                low, high = low + 1, high - 1
            replacements.append((low, high, value))

    for low, high, value in sorted(replacements, reverse=True):
        text = text[:low] + value + text[high:]
    return text


def annotate(sizing, source, output):
    """Copies of every source/*.sch and *.sym in output, sized; nothing is written unless all are read."""
    sizing, source, output = Path(sizing), Path(source), Path(output)
    cells = load(sizing)
    files = sorted(source.glob("*.sch")) + sorted(source.glob("*.sym"))
    if not files:
        raise AnnotateError(f"no schematic in {source}")
    schematics = {path.stem for path in files if path.suffix == ".sch"}
    for cell in cells:
        if cell not in schematics:
            raise AnnotateError(f"{sizing} names cell {cell}, but there is no {source / cell}.sch")

    copies = {}
    for path in files:
        try:
            data = path.read_bytes()
            if path.suffix == ".sch" and path.stem in cells:
                data = annotate_text(data.decode(), cells[path.stem], path).encode()
        except (OSError, UnicodeDecodeError) as error:
            raise AnnotateError(f"cannot read {path}: {error}") from None
        copies[output / path.name] = data
    write(copies, output)
    return list(copies)


def write(copies, output):
    """Every copy under a partial name first, then each renamed; stale copies go."""
    partials = []
    try:
        output.mkdir(parents=True, exist_ok=True)
        for path, data in copies.items():
            partial = path.with_name(f".{path.name}.partial")
            partials.append(partial)
            partial.write_bytes(data)
    except OSError as error:
        for partial in partials:
            partial.unlink(missing_ok=True)
        raise AnnotateError(f"cannot write into {output}: {error}") from None
    for partial, path in zip(partials, copies):
        partial.replace(path)
    for path in list(output.glob("*.sch")) + list(output.glob("*.sym")):
        if path not in copies:
            path.unlink()
