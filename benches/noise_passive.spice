noise_passive testbench: noise factor of a two-port from a series source R + jX at 290 K
{{body}}

* ngspice 45 adds a resistor's instance temp to TNOM in its noise (temp=16.85 gives 317 K),
* so the source resistor is held at 290 K by dtemp from the circuit temperature instead
vbench bench_source 0 dc 0 ac 1
rbench bench_source bench_inductor 50 dtemp={{source_dtemp}}
lbench bench_inductor bench_capacitor 0
cbench bench_capacitor {{input}} 1
rbench_load {{output}} 0 {{load}} noisy=0

.temp {{temp}}

.control
{{points}}
.endc

.end
