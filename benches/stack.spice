stack testbench: cascode of sg13_lv_nmos, lower gate swept, upper gate and drain at vdd
.lib cornerMOSlv.lib mos_{{process}}

{{lower_devices}}
{{upper_devices}}
vlower lower_gate 0 dc 0
vupper upper_gate 0 dc {{vdd}}
vdrain drain 0 dc {{vdd}}

* 1 A of ac current into the middle node, so v(mid) is its impedance
imid 0 mid dc 0 ac 1

.temp {{temp}}

.control
set numdgt=12
* a compose of one value gives a scalar, which cannot be indexed, so a spare zero ends the list
compose vgs_list values {{vgs_values}} 0

foreach point {{points}}
  alter vlower dc = vgs_list[$point]
  op
  let vgs_{$point} = v(lower_gate)
  let current_{$point} = -i(vdrain)
  let vds1_{$point} = v(mid)
  let vdsat1_{$point} = @n.xlower1.nsg13_lv_nmos[vdss]
  let vgs2_{$point} = v(upper_gate) - v(mid)
  print vgs_{$point} current_{$point} vds1_{$point} vdsat1_{$point} vgs2_{$point}

  ac lin 1 {{frequency}} {{frequency}}
  let mid_g_{$point} = real(1 / v(mid))
  let mid_b_{$point} = imag(1 / v(mid))
  print mid_g_{$point} mid_b_{$point}
  destroy all
end
.endc

.end
