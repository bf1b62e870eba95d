operating testbench: operating point, y parameters and noise of sg13_lv_nmos against gate voltage
.lib cornerMOSlv.lib mos_{{process}}

* y parameters: common source, ideal sources at gate and drain
{{y_devices}}
vgy gy 0 dc 0 ac 1
vdy dy 0 dc {{vds}} ac 0

* noise factor from a series source R + jX
* a negative inductance stands for a capacitive X at the one noise frequency, so the gate keeps
* its dc path through the source and no blocking capacitor costs ngspice digits
{{noise_devices}}
vsrc src 0 dc 0 ac 1
rsrc src sa 50 dtemp={{source_dtemp}}
lsrc sa gn 1n
ldrain dn dd 1
vdn dd 0 dc {{vds}}

* ngspice's own noise parameters between 50 ohm ports
{{sp_devices}}
vp1 gp 0 dc 0 ac 1 portnum 1 z0 50
vp2 dp 0 dc {{vds}} ac 0 portnum 2 z0 50

* ngspice 45 adds a resistor's instance temp to TNOM in its noise, so the source resistor is
* held at 290 K by dtemp, and this lone copy must read a noise factor of one
vcheck check_in 0 dc 0 ac 1
rcheck check_in check_out {{check_ohm}} dtemp={{source_dtemp}}

.temp {{temp}}

.control
set numdgt=12
* a compose of one value gives a scalar, which cannot be indexed, so a spare zero ends the list
compose vgs_list values {{vgs_values}} 0
compose source_radius values {{source_radius}}
compose source_angle values {{source_angle}}
let omega = 2 * pi * {{frequency}}
let center_g = 0
let center_b = 0
let spread = 0
let drain_current = 0
let source_g = 0
let source_b = 0
let source_mag = 0

noise v(check_out) vcheck lin 1 {{frequency}} {{frequency}}
let check_noise = inoise_spectrum
print check_noise

foreach point {{points}}
  alter vgy dc = vgs_list[$point]
  alter vsrc dc = vgs_list[$point]
  alter vp1 dc = vgs_list[$point]

  * operating point of the first instance
  op
  let vgs_{$point} = v(gy)
  let current_{$point} = -i(vdy)
  let drain_current = -i(vdy)
  let gm_op_{$point} = @n.xy1.nsg13_lv_nmos[gm]
  let cgg_op_{$point} = @n.xy1.nsg13_lv_nmos[cgg] + @n.xy1.nsg13_lv_nmos[cgsol] + @n.xy1.nsg13_lv_nmos[cgdol]
  let fug_{$point} = @n.xy1.nsg13_lv_nmos[fug]
  let vdss_{$point} = @n.xy1.nsg13_lv_nmos[vdss]
  let rg_{$point} = @n.xy1.nsg13_lv_nmos[rg]
  print vgs_{$point} current_{$point} gm_op_{$point} cgg_op_{$point} fug_{$point} vdss_{$point} rg_{$point}

  * y11 and y21 from the gate drive
  ac lin 1 {{low_frequency}} {{low_frequency}}
  let y11_low_re_{$point} = real(-i(vgy))
  let y11_low_im_{$point} = imag(-i(vgy))
  let y21_low_re_{$point} = real(-i(vdy))
  print y11_low_re_{$point} y11_low_im_{$point} y21_low_re_{$point}
  ac lin 1 {{frequency}} {{frequency}}
  let y11_re_{$point} = real(-i(vgy))
  let y11_im_{$point} = imag(-i(vgy))
  let y21_re_{$point} = real(-i(vdy))
  let y21_im_{$point} = imag(-i(vdy))
  print y11_re_{$point} y11_im_{$point} y21_re_{$point} y21_im_{$point}
  let center_g = {{conductance_ratio}} * imag(-i(vgy))
  let center_b = -{{susceptance_ratio}} * imag(-i(vgy))
  let spread = {{spread}} * sqrt(center_g * center_g + center_b * center_b)

  * y12 and y22 from the drain drive
  alter @vgy[acmag] = 0
  alter @vdy[acmag] = 1
  ac lin 1 {{low_frequency}} {{low_frequency}}
  let y12_low_im_{$point} = imag(-i(vgy))
  let y22_low_re_{$point} = real(-i(vdy))
  print y12_low_im_{$point} y22_low_re_{$point}
  ac lin 1 {{frequency}} {{frequency}}
  let y12_re_{$point} = real(-i(vgy))
  let y12_im_{$point} = imag(-i(vgy))
  let y22_re_{$point} = real(-i(vdy))
  let y22_im_{$point} = imag(-i(vdy))
  print y12_re_{$point} y12_im_{$point} y22_re_{$point} y22_im_{$point}
  alter @vgy[acmag] = 1
  alter @vdy[acmag] = 0

  * source admittances on a circle around the estimate of Yopt
  foreach source {{sources}}
    let source_g = center_g + spread * source_radius[$source] * cos(source_angle[$source])
    let source_b = center_b + spread * source_radius[$source] * sin(source_angle[$source])
    let source_mag = source_g * source_g + source_b * source_b
    alter rsrc = source_g / source_mag
    alter lsrc = -source_b / source_mag / omega
    noise v(dn) vsrc lin 1 {{frequency}} {{frequency}}
    let rs_{$point}_{$source} = @rsrc[resistance]
    let ls_{$point}_{$source} = @lsrc[inductance]
    let noise_{$point}_{$source} = inoise_spectrum
    print rs_{$point}_{$source} ls_{$point}_{$source} noise_{$point}_{$source}
  end

  * the drain port's dc source takes up the drop across its 50 ohm
  alter vp2 dc = {{vds}} + 50 * drain_current
  sp lin 1 {{frequency}} {{frequency}} 1
  let nfmin_sp_{$point} = real(nfmin)
  print nfmin_sp_{$point}

  * every analysis leaves a plot behind and the run slows as they pile up, so they are dropped here
  * (the lists and the running values live in const)
  destroy all
end
.endc

.end
