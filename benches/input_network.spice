input_network testbench: the ideal input network of the co-designed stage, port 1 at the pad
* pad shunt c1, dc block ci, gate inductor lg, gate-source cgst, source inductor ls, and gm as a vccs
cpad pad 0 {{c1}}
ci pad block {{ci}}
lg block gate {{lg}}
cgst gate source {{cgst}}
gm drain source gate source {{gm}}
ls source 0 {{ls}}
vport pad 0 dc 0 ac 1 portnum 1 z0 50
* the drain is the second port, which the unilateral vccs keeps from the input
vdrain drain 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 1 {{frequency}} {{frequency}}
let z = 50 * (1 + s_1_1) / (1 - s_1_1)
let z_real = real(z)
let z_imag = imag(z)
print z_real z_imag
.endc

.end
