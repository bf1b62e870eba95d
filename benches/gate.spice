gate testbench: gate resistance and capacitance of sg13_lv_nmos instances, each on its own gate node
.lib cornerMOSlv.lib mos_{{process}}

{{devices}}
vdrain drain 0 dc {{vds}}

.temp {{temp}}

.control
set numdgt=12
op
{{resistances}}
ac lin 1 {{frequency}} {{frequency}}
{{capacitances}}
.endc

.end
