* rppd_chain_op: resistance of a chain of rppd units from its operating point
Vchain top 0 0.1
X1 top 0 chain

.control
set num_threads=1
op
let ohm = 0.1/(-i(vchain))
print ohm
.endc
.end
