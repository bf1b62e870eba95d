lna_a
=====

``lna_a`` is the 24 GHz two-stage LNA of variant A. RFIN carries JV_T (``esd_dp``, RFIN to VDD) and JV_B (``esd_dn``, VSS to RFIN) and is DC blocked by CI. LG brings the signal to M1, an inductively degenerated common source whose stage is folded. M1's drain is fed from VDD through the PMOS header MH, the feed resistor RF and the spiral Lf1, with CFEED bypassing the feed to VSS, and CF couples the drain into the source of M2, which the spiral Lf2 returns to VSS. M2 is a common gate whose gate is fed from BIAS1 through RB2 and bypassed by CB2, and LD1 loads its drain. CC couples stage 1 into stage 2, the stacked cascode M3 and M4 with LD2, and COUT blocks the output. The cell ``bias`` feeds the gates of M1 and M3 through RB1 and RB3, M2's gate through RB2, and M4's gate on CASC2, which CB4 bypasses. The clamp (``clamp``, described on its own page) and the supply bypass CSUP sit across VDD and VSS.

The fold takes M1 out from under M2, so M1's drain sits a feed's drop below VDD at every corner. In the stacked cascode of the first two attempts M1 kept less than 100 mV above its saturation voltage at ss_hot (design review, finding S16).

``plumb-guard schematic build/lna_a/design.json`` writes ``xschem/lna_a.sch`` from the sizing (``make size`` runs it after the sizing order), and the committed schematic is held equal to the one just written by a ``rebuilt`` entry. The tests read the same design from ``tests/cases/design_lna_a.json``, which a second ``rebuilt`` entry holds equal to ``build/lna_a/design.json``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RFIN
     - in
     - RF input, 50 ohm, ESD protected, resting at the external DC level
   * - EN
     - in
     - 1.2 V CMOS enable, high turns the bias on and closes the header MH
   * - RFOUT
     - out
     - RF output, 50 ohm, DC blocked
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - ground and substrate

Sized values
------------

The values come from ``make size`` on the working tree of commit 0966294 on 2026-12-22 (the sizing page gives the order and its printout). The writer rounds every drawn size to the kit's 5 nm grid. A cap_cmim is a square whose plate (1.5 fF/um2) and edge (0.04 fF/um) make the sized value at the typical corner, and an rppd is a straight 0.5 um strip at 260 ohm a square with 140 ohm of ends, except RF, which is 50 um wide.

.. list-table::
   :header-rows: 1

   * - Device
     - Drawn as
     - Value
   * - M1
     - 7 repeated instances of sg13_lv_nmos, 3 fingers of 2 um, L 0.13 um, ``rfmode = 1``
     - 42 um, 3.67 mA
   * - M2
     - 6 repeated instances of the same unit
     - 36 um, 3.15 mA
   * - M3, M4
     - 7 repeated instances each of the same unit
     - 42 um, 1.82 mA
   * - MH
     - sg13_lv_pmos, 40 fingers of 5 um, L 0.13 um
     - 200 um
   * - RF
     - rppd, 50 x 0.5 um
     - 4 ohm
   * - CFEED, CB2, CB4
     - cap_cmim, 36.46 um square each
     - 2 pF
   * - Lf1, Lf2
     - spiral, w 4.5 um, s 2.1 um, d 110.01 um, 2 turns each
     - 923.7 pH
   * - CF, CI
     - cap_cmim, 29.68 um square each
     - 1.326 pF
   * - CGS
     - cap_cmim, 3.14 um square
     - 15.3 fF
   * - LG, LS
     - spiral, w 8 um, s 2.1 um, d 76.68 um, 2 turns; w 8.5 um, s 2.1 um, d 47.03 um, 1 turn
     - 571.6 pH, 99.5 pH
   * - RB1, RB3
     - rppd, 0.5 x 17.63 um each
     - 9.2 kohm
   * - RB2
     - rppd, 0.5 x 3.62 um
     - 2 kohm
   * - CC
     - cap_cmim, 14.105 um square
     - 300.7 fF
   * - LD1, LD2
     - spiral, w 6.5 um, s 2.1 um, d 66.64 um, 2 turns; w 8 um, s 2.1 um, d 82.26 um, 2 turns
     - 496.0 pH, 618.4 pH
   * - COUT
     - cap_cmim, 4.215 um square
     - 27.3 fF
   * - CSUP
     - cap_cmim, 51.585 um square
     - 4 pF

The kit's xschem symbol of sg13_lv_nmos has no ``rfmode``, so the writer puts ``rfmode=1`` after the model name, where the symbol's format places ``@model``. The split of M1 into 7 instances of three fingers is the sizing's choice nearest the drawn gate: 0.92 ohm drawn against 8.34 ohm in the model at ss_hot, as the sizing page describes. RB3 takes RB1's value, because the sizing does not size it. MH, RF and Lf1 together hold M1's drain 75 mV below VDD at ss_hot on 1.08 V in the bias study, within the 0.1 V that the sizing allows the feed, and RF is wide so that its own noise and drop stay small.

Bias
----

The cell ``bias`` (bias page) holds a V_GS/R reference on rppd with a start-up device, the mirrors and the enable switches. MBD, one unit of M1 held near M1's drain voltage by a keeper, sets BIAS1, and MBD3 under MBC3 sets BIAS3. M1 and M2 share BIAS1, so each draws in proportion to its instance count. EN low pulls every bias net to VSS and drives ENB high, which opens MH in M1's feed. At tt on 1.2 V M1 draws 1.011, M2 0.972 and stage 2 1.003 of their design currents, and the block draws 11.69 mW at ff_cold on 1.2 V (``make bias-study``, bias page).

Testbenches
-----------

The benches are xschem testbenches that the Makefile netlists into ``build/benches``, and signoff runs them at the four corners (``[[bench]]`` entries ``sparam``, ``noise``, ``bias``, ``enable``, ``disabled``, ``iip3`` and ``ramp``).

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - ``sparam`` (``xschem/sparam.sch``)
     - ``sp lin 50 1g 50g`` between 50 ohm ports at 0 V DC, EN high; the 24 GHz figures are found by frequency
     - ``s21_db``, ``s11_db``, ``s22_db`` at 24 GHz, ``mu_min``, the least Edwards-Sinsky mu of the 50 points
   * - ``noise`` (``xschem/noise.sch``)
     - ``.noise`` at 24 GHz from a 50 ohm source into a noiseless 50 ohm load; an operating point reads the corner's temperature from the source resistor, which is then held at 290 K by ``dtemp``
     - ``nf_db``
   * - ``bias`` (``xschem/bias_bench.sch``)
     - operating point, EN high, 50 ohm at both ports
     - ``power_mw``
   * - ``enable`` (``xschem/enable.sch``)
     - an operating point with EN high, which must be the working state (4.3 to 17.3 mA, MH's drain and CASC2 above 0.9 VDD), then a transient from EN low with EN rising at 10 ns, 300 ns long
     - ``settle_ns``, from EN's 50 % point to the last entry of the supply current into 2 % of the operating point's current, which it must keep to the end
   * - ``disabled`` (``xschem/disabled.sch``)
     - operating point, EN at 0 V, 50 ohm at both ports
     - ``idd_ua``
   * - ``iip3`` (``xschem/iip3.sch``)
     - a transient with EN high from the start, from the operating point: two tones at 23.9 and 24.1 GHz of equal available power from 50 ohm, into 50 ohm, -50 dBm each until 20 ns and -40 dBm after (``pin_lo_dbm``, ``pin_hi_dbm``); the step at most 0.5 ps, ``reltol=1e-4``; ``linearize`` onto 2.5 ps and a DFT on exact 100 MHz bins over 10 to 20 ns and 25 to 35 ns, whole periods of both tones and of their 200 MHz spacing
     - ``iip3_dbm``, the lesser of Pin + (Pfund - PIM3) / 2 at the two levels, each from the larger IM3 product and the tone beside it, printed only if the two agree within 1 dB, IM3 rises by 3 dB/dB within 0.3 and stands 20 dB above the floor (the bins at 23.6, 23.8, 24.0, 24.2 and 24.4 GHz, where no odd-order product falls); for the record ``gain_lo_db``, ``gain_hi_db`` (the tones' mean), ``pim3_lo_dbm``, ``pim3_hi_dbm``, ``floor_lo_dbm``, ``floor_hi_dbm``, ``iip3_lo_dbm``, ``iip3_hi_dbm``, ``im3_slope``, ``spread_db`` and ``margin_db``
   * - ``ramp`` (``xschem/ramp.sch``)
     - transient with VDD rising linearly from 0 V to the corner's supply in ``rise`` (10 us, or 1 us for power-gated use) and held for 8 us, EN at 0 V or following VDD (``en`` 0 or 1), 50 ohm at both ports
     - ``peak_ua``, the greatest supply current less the current at the end of the hold, with EN's source counted while EN follows VDD, and ``final_ua``, that final current. No figure is printed when the current moves by more than 0.1 uA in the last microsecond.
   * - ``tlp`` (``xschem/tlp.sch``), not run by signoff
     - the block unpowered with EN at VSS; 1.33 A into RFIN, rising in 10 ns, flat to 110 ns and falling in 10 ns, in four transients: PS and PD positive with VSS or VDD as the return, NS and ND negative with VSS or VDD as the return; the returning rail sits on ground through 1 mohm and the floating one through 1 Gohm
     - ``pad_ps_v``, ``pad_pd_v``, ``pad_ns_v``, ``pad_nd_v``, the peak of \|V(RFIN) - V(return)\| from 0 to 120 ns; ``m1_vgs_*_v`` and ``m1_vgd_*_v``, the peaks of M1's \|V(gate1) - V(source1)\| and \|V(gate1) - V(drain1)\| in each mode

The measurements are tested in ``tests/test_lna_benches.py`` on stand-ins of known figures. A matched 6 dB pad reads S21 -5.99936 dB, S11 -85.69 dB and mu 3.979456 as computed by hand, and its NF reads 6.11171, 7.06888 and 5.30994 dB at 27, 125 and -40 C (F = 1 + (L - 1) T / 290). The same pad with its source left at the circuit temperature reads 6.14876 and 7.37585 dB, which the test refuses. A stage whose least mu of 1/3 lies at 10 or 40 GHz checks the minimum over the grid, and 144 ohm across the supply reads 10.0 mW at 1.2 V. A grid without 24 GHz, an open through path and a negative noise resistor each void the run. ``tests/test_lna_enable.py`` holds the enable bench to tau ln 50 for a supply current that follows EN through one pole, takes the last entry of a ringing current, takes the final value from the operating point rather than from the transient's end, and fails a current that never settles, one that leaves the band, a current just outside 4.3 or 17.3 mA, and an operating point whose header drain or CASC2 sits below 0.9 VDD. The enable bench measures the whole supply current, bias cell included, because device currents cannot be probed on an extraction.

``tests/test_lna_iip3.py`` holds the iip3 bench to memoryless stand-ins, whose reading it computes by numpy's FFT of the bench's own grid. A cubic i = g1 v + g3 v^3 of 0.28 S and -37.33 A/V^3 behind a matched input has A_IIP3^2 = 4/3 abs(g1/g3) = 0.01 V^2 at RFIN, -10 dBm by hand, and reads -9.977 and -9.988 dBm at the two levels (exactly -10.001 and -10.013, the fundamental's own compression included), and the same at -45 and -35 dBm set by parameter. Behind a 100 ohm input the same cubic reads 2.5 dB lower, -12.50 dBm by hand, because IIP3 refers to the source's available power. The 0.5 ps step takes 0.055 dB off IM3 alike at both levels, and it goes as the step squared. A linear stand-in, memoryless or into a tank at 24 GHz, shows IM3 at -261.5 and -254.6 dBm at the two levels, the arithmetic's own floor, 140 and 163 dB under the least IM3 of the block (ss_hot, below), and prints no figure: its levels disagree by about 12 dB and its IM3 rises by less than 1 dB/dB. A tanh compressed by 3.6 dB at the upper level prints none, as does a cubic whose fifth-order term holds IM3 back by as much as the gain falls (4.0 dB), so that the levels agree within 0.06 dB while IM3 rises by 2.59 dB/dB, and one whose fifth-order term sets the levels 1.05 dB apart at a slope of 2.79, while 0.95 dB passes. A gain that follows EN reads in full, a window cut short fails, and a figure that is missing, nan, garbled or printed twice fails the reading.

``tests/test_lna_ramp.py`` holds the ramp bench to C V/t for 10 pF within 0.01 % at 1.08, 1.2 and 1.32 V, at both rise times and in both states of EN. It reads no peak for a resistor, 1.2 uA above 9.02 mA for 133 ohm beside 10 pF, 12 mA for a 100 ohm switch that conducts while VDD rises, and the greater of two switched windows in either order. EN's current is counted only with EN on VDD. A capacitor at 0.99 and 1.01 of the row's limit reads on either side of it, an RC whose current moves by 0.09 uA in the last microsecond reads its hand figures, and one that moves by 0.11 uA prints nothing. A shorted supply, a transient that aborts, a run past its time-out and a stand-in that ngspice cannot read each fail.

The ``tlp`` bench has no supply, so it never uses ``{vdd}``, and the pulse is its only source. It is netlisted with the others but is not a ``[[bench]]`` of ``signoff/lna_a.toml``. At 1.33 A the transient on the kit's diode models does not finish (ESD page), and the four locked pad rows carry no reason for a bench that leaves the corner's supply unused, so signoff accepts the bench only one corner at a time. The pad rows therefore read "not measured". Its measurements are tested in ``tests/test_lna_tlp.py`` on stand-ins netlisted at test time. With resistors from RFIN to each rail, 1.33 A reads 1.33 A times the resistor to the returning rail in each mode (3 and 2 ohm, and the same swapped), and 3.01 ohm reads 4.003 V against 3.99 V for 3 ohm. A diode from RFIN to VDD with a 1 ohm clamp holds PS and PD within the diode's drop of 1.33 V and 0 V while NS and ND read about 1.33 kV through 1 kohm, and a diode from VSS to RFIN gives the mirror image. M1's figures are checked on the same stand-ins. A stand-in without M1's nets, a circuit that cannot be solved and a run cut by its time-out each fail. The clamp-limited level that ``plumb-guard tlp-level`` finds from the bench is on the ESD page.

Results on the schematic
------------------------

signoff runs the binding rows on the schematic while ``lna_a`` has no layout. The figures below are from ``signoff run signoff/lna_a.toml`` on the working tree of commit 0966294 on 2026-12-22 (``build/signoff/lna_a/spec/values.csv``). Each row of ``lna_a`` stands in ``signoff/pending`` for its missing layout, and the schematic's own item stands there only where the schematic misses, so a row met on the schematic fails CI when it is missed.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - S11 (dB)
     - S22 (dB)
     - mu_min
     - NF (dB)
     - Power at 1.2 V (mW)
     - Enable (ns)
     - Disabled (uA)
   * - tt
     - 16.97
     - -7.21
     - -11.08
     - 1.000
     - 3.55
     - 10.90
     - 76.7
     - 0.0105
   * - ss_hot
     - 11.78
     - -6.58
     - -12.53
     - 1.000
     - 5.61
     - 10.08
     - 94.1
     - 0.0556
   * - ff_cold
     - 19.70
     - -7.68
     - -8.59
     - 1.000
     - 2.54
     - 11.51
     - 61.4
     - 0.0173
   * - ff_hot
     - 13.92
     - -7.32
     - -7.37
     - 1.000
     - 4.83
     - 10.11
     - 59.2
     - 1.384

S21, mu, power, the enable time and the disabled current hold at the four corners, and every mismatch sample at tt holds them too. At the crossings, power fails at 1.2 V with ss and tt transistors against res_bcs, and the enable time fails at ss, -40 C on 1.08 V. S11 misses at every corner by about 3 dB, and NF at ss_hot reads 5.61 dB, because the schematic of each diode cell holds only its diodes. At 24 GHz the kit's diode models show about 0.3 fF between them, while the input network was sized for the pad of the extracted cells, 110 fF in the kit view and 154 fF in the junction view, the drawn wiring of both cells included. The schematic therefore shows a pad that the layout will not have, and its S11 and NF are not the figures that the extraction will give. The tool's check below runs the same benches with the extracted diode cells. The least mu reads 1.000 at every corner (1.000003 at ff_cold), at the low end of the grid, where the blocked input reflects almost all of the power.

Two-tone IIP3
-------------

The stretch row ``iip3_dbm`` (at least -10 dBm) on the schematic, from ``signoff sim signoff/lna_a.toml iip3 --schematic`` on the working tree of commit a9bdde1 with the iip3 bench on 2026-12-22 (``build/signoff/lna_a.sim.iip3/spec/values.csv``). Levels are the available power of each tone; IM3 is the larger product; the floor is the largest of the five bins where no odd-order product falls.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at -50 dBm (dB)
     - IM3 at -50 / -40 dBm (dBm)
     - Floor at -50 / -40 dBm (dBm)
     - IIP3 at -50 / -40 dBm (dBm)
     - Slope (dB/dB)
     - IM3 over the floor (dB)
     - ``iip3_dbm``
   * - tt
     - 16.93
     - -111.54 / -81.28
     - -141.13 / -127.62
     - -10.69 / -10.83
     - 3.026
     - 29.6
     - -10.83
   * - ss_hot
     - 11.76
     - -121.58 / -91.53
     - -164.38 / -145.57
     - -8.26 / -8.29
     - 3.006
     - 42.8
     - -8.29
   * - ff_cold
     - 19.65
     - -102.99 / -71.94
     - -134.34 / -116.95
     - -13.75 / -14.30
     - 3.105
     - 31.3
     - -14.30
   * - ff_hot
     - 13.90
     - -116.73 / -86.20
     - -144.23 / -132.70
     - -9.72 / -10.00
     - 3.053
     - 27.5
     - -10.00

The row holds at ss_hot and ff_hot, at ff_hot by 0.001 dB, and misses at tt by 0.83 dB and at ff_cold by 4.30 dB. It falls as the gain rises: IIP3 plus the gain, the intercept at the output, stays between 3.5 and 6.1 dBm. At ff_cold the levels disagree by 0.55 dB and IM3 rises by 3.10 dB/dB, so the upper level is leaving the weak-signal region, and the figure is the lesser, the upper level's. The gain of the tones at -50 dBm is S21 of the sparam bench (16.97, 11.78, 19.70 and 13.93 dB) within 0.05 dB, so the available power and the 50 ohm load are the ports' own.

The lower level is as low as the floor allows: IM3 stands 27.5 dB over it at worst (ff_hot), and at -60 dBm only 7.6 dB at tt. In trial runs at tt with the deck changed by hand, the lower level's IM3 moved by 0.27 dB at most between windows that start 5 to 20 ns after the tones and by 0.1 dB from 10 ns on, while its floor fell from -133 dBm at 5 ns to -141 dBm at 10 ns. With Newton's default reltol of 1e-3, IM3 moved by up to 0.55 dB and the upper level's floor rose to -110 dBm; reltol 1e-4 takes no more steps. A 0.7 ps step moved the figure by 0.13 dB and a 1 ps step IM3 by up to 0.9 dB. A corner takes 2 min 40 s alone, and the four corners 4 min 41 s on two cores (``taskset -c 0,1``), each a 35 ns transient of 70000 steps.

A second method at tt, which uses no IM3 bin, is the compression of the tones: a cubic takes 3 (A/A_IIP3)^2 off each of two equal tones, so IIP3 = Pin - 10 log10((1 - 10^(-dG/20)) / 3). The bench's gain at -60 dBm, 16.930 dB, and at -35 dBm, 16.828 dB (``--corner tt --at pin_lo_dbm=-60 --at pin_hi_dbm=-30`` and ``--at pin_lo_dbm=-45 --at pin_hi_dbm=-35``), give -10.9 dBm against -10.83 dBm from IM3. At -30 dBm (16.508 dB), where the fifth order is already felt, they give -12.0 dBm, and the same runs read IIP3 -10.77 dBm from IM3 at a third level, -45 dBm, 39.5 dB over its floor.

Supply ramp
-----------

The figures below are from ``signoff sim signoff/lna_a.toml ramp --schematic`` on the working tree of commit a9bdde1 on 2026-12-22, 16 runs in 2 min 24 s on two cores (about 7 s for a 10 us ramp and 28 s for a 1 us ramp, 39 s for one corner). The row ``ramp_ua`` holds the 10 us figure with EN low and with EN on VDD, and its limit and reason are given with the row in ``signoff/lna_a.toml``. The 1 us figures are the stretch row ``ramp_fast_ua``, which is printed only.

.. list-table::
   :header-rows: 1

   * - Corner
     - EN low, 10 us (uA)
     - EN on VDD, 10 us (uA)
     - EN low, 1 us (uA)
     - EN on VDD, 1 us (uA)
     - Final, EN on VDD (mA)
   * - tt
     - 0.732
     - 15.19
     - 7.31
     - 154.0
     - 9.087
   * - ss_hot
     - 0.645
     - 8.04
     - 6.73
     - 62.5
     - 7.949
   * - ff_cold
     - 0.777
     - 16.85
     - 7.51
     - 165.1
     - 9.836
   * - ff_hot
     - 1.059
     - 14.61
     - 13.01
     - 149.0
     - 8.651

With EN low the figure is the charging current of about 6 pF, most of it CSUP, and it grows about tenfold on the 1 us ramp. At ff_hot M1's drain, behind the open header, charges through the header's leakage and reaches its final 1.30 V within about 4 us after the 1 us ramp ends, and the supply current falls to the disabled current of 1.38 uA with it (a copy of that run's deck that also wrote the node voltages). With EN on VDD the peak falls at the end of the ramp, and the figure grows about tenfold on the 1 us ramp (7.8 times at ss_hot). The bias outputs then stand slightly above their final values (BIAS1 and BIAS3 by about 0.2 mV at tt on the 10 us ramp, in a second copy of the deck), so the core's drain currents run about 0.2 % high and come back to within 1 uA of the final current 50 ns after the ramp ends. No run comes near the milliamperes of a clamp that fires. With EN on VDD the 1 us figure misses the 10 us row's limit at tt, ff_cold and ff_hot, which the binding row of power-gated use will have to take into account.

The tool's check
----------------

``plumb-guard check`` (``make check``, part of ``make lna_a``) runs the benches of the binding rows (sparam, noise, bias, enable and disabled) on the schematic netlist of ``lna_a`` at the four corners, with the corner's MOS, resistor, capacitor and diode libraries and the spiral model, whose metal follows the corner's temperature (125 C at ss_hot). In both of its views the diode cells are their extractions from ``signoff extract``, so the pad carries the drawn wiring (67.9 fF for ``esd_dp`` and 54.8 fF for ``esd_dn`` in signoff's figures). The kit view keeps the extracted cells as drawn, with the kit's diode models, as signoff will see them after extraction. The junction-only view replaces each cell's diodes by its junction at the corner's reverse bias (the kit's cj0, m and vj over the drawn area and perimeter) in series with its contacts, 17 ohm each (SG13G2 Process Specification, section 2.14), those on the fingers and those on the ties each in parallel. A test runs that view through the diode bench and reads the junction and the wiring at both 1 MHz and 24 GHz within 1 %, where the kit's models read almost nothing at 24 GHz.

The check then goes round the sizing. It simulates Zs at the pad at the design corner in both views (``benches/zin.spice``), and when a figure misses its limit by the sizing's allowance (S11 3 dB, NF 0.5 dB) while the views' mean Zs reflects more than 0.05 against 50 ohm, it sizes the block again with the sizing's target moved by the difference, writes the schematic and runs the next round, three rounds at most. It stops with its figures when the misses are not the match's. A test reads Zs of a 30 ohm and 200 pH stand-in through the same bench as 30 + j30.16 ohm by hand.

Two more runs follow the rows. The robustness case repeats the sparam bench with 5 fF added from M1's drain to its gate and every rppd at its low corner (res_bcs), in the check's own decks only (design review, finding S18). The kick bench (``benches/kick.spice``) strikes M1's drain, M2's source, M2's gate and the feed node with a 20 uA step rising in 10 ps, 50 ps into a transient with EN high, and fails a node whose ringing between 1.0 and 1.35 ns after the step is more than a tenth of its ringing in the first 0.35 ns. Ringing below 10 uV counts as none. ``tests/test_kick.py`` holds the rule on tanks of known Q: a Q of 2 passes, a Q of 200 and a tank whose loss is cancelled fail, and an RC passes with no ringing. A node that is a port, ground or no plain name, a garbled cell, and a run that prints a bad figure, hangs or finds no ngspice each fail.

The table below is from ``make check`` on the working tree of commit 0966294 on 2026-12-22, 78 ngspice runs after one round of the loop, with the prediction of ``m1_half_width``, the robustness case and the kick. The ``rebuilt`` check of every ``signoff run`` compares this copy with the table just run.

.. include:: lna_a_check.rst

Every binding row holds at the four corners in both views. NF at ss_hot reads 5.25 dB in the kit view and 5.35 dB in the junction view, 0.25 and 0.15 dB under the 5.5 dB limit, which is less than the 0.5 dB that the sizing allows for layout. S21 holds 12.80 dB at worst, S11 -17.8 dB (ff_cold, junction view), power 11.51 mW at ff_cold, the enable time 94.1 ns at ss_hot and the disabled current 1.384 uA at ff_hot, where the header MH holds M1's leakage (finding S17). The loop's first round read a mean Zs of 50.1+2.6j ohm, which reflects 0.026, so it did not size again. In the run before the target of ``specs/lna_a.toml`` was moved to 40.77+8.43j ohm, the target of 47.2+8.2j read 56.4-0.2j ohm (0.060) and the loop sized again.

The least mu reads 1.000 at every corner, with and without the added capacitance. It is taken at the low end of the grid, where the blocked input and output reflect almost all of the power, so it shows no margin, and the kick bench is the test of the fold's loops. Every struck node decays below the floor within the late window at every corner in both views.

Margins against the allowance
-----------------------------

The sizing names every figure that clears its limit by less than its allowance, and writes the design all the same. In its own simulation of both stages NF at ss_hot clears 5.5 dB by 0.31 dB in the kit view and 0.21 dB in the junction view. The check reads 0.25 and 0.15 dB. A compact layout of the fold costs about 0.5 dB of NF after re-tuning (finding S22), so the noise row at ss_hot is met on the schematic with the extracted diode cells, but not with the margin that the layout will need. The diode cells' own wiring at the pad is the cheapest noise left (finding S23).

Stage 1's middle node and the three attempts
--------------------------------------------

The stacked cascode of the first sizing missed NF at ss_hot and ff_hot and S21 at ss_hot. ``plumb-guard middle-node`` (``make middle-node``) keeps that stacked design, which the sizing still sizes first and writes under ``stacked`` in ``design.json``, and changes only stage 1's middle node, in the sizing's kit view of the pad: the plain cascode as sized, an interstage spiral Lm that resonates the middle node at 24 GHz, and a merged cascode of unit stacks whose shared diffusions carry the areas and perimeters of the kit's rules. The folded design as sized stands beside them as the fourth option. The study also prints M1's headroom at ss_hot against M2's width and the split of F - 1 at ss_hot. The table was made by ``make middle-node`` on the working tree of commit 0966294 on 2026-12-22, and the ``rebuilt`` check of every ``signoff run`` compares this copy with the table just run.

.. include:: middle_node.rst

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - NF at tt, ss_hot, ff_cold, ff_hot (dB)
     - S21 at the same corners (dB)
     - Worst S11 (dB)
   * - none
     - stacked cascode as sized
     - 5.17, 7.71, 3.80, 6.45
     - 15.42, 10.06, 18.33, 13.09
     - -24.3
   * - 1
     - interstage Lm on the stacked cascode
     - 4.39, 6.65, 3.21, 5.57
     - 16.80, 11.45, 19.72, 14.60
     - -9.7
   * - 2
     - merged cascode of unit stacks, W2 = W1
     - 4.75, 7.04, 3.52, 6.01
     - 16.00, 10.84, 18.79, 13.69
     - -22.3
   * - 3
     - folded stage 1, sized from the density on
     - 3.42, 5.19, 2.50, 4.48
     - 18.52, 13.45, 21.40, 16.61
     - -19.3

The first two attempts keep the stacked design's density, LD1, input match and bias. Neither holds NF at ss_hot or ff_hot, and Lm also takes S11 past its limit at ff_cold. The fold's row is the sizing's own simulation of both stages, without the bias cell, so it reads 0.06 dB less NF at ss_hot than the check. The third attempt is the fold, sized by the tool from the density on with the input match redone on the fold's drain load, and it holds every row at the four corners in the check above. In the fold's noise split at ss_hot (kit view, F - 1 = 2.303) M1's channel, induced gate and gate resistance take 38.0 %, M2 17.4 %, stage 2 21.0 %, LG 10.5 %, LS 1.1 % and Lf1 and Lf2 3.1 % together. M1's gate resistance alone is 10.7 %, because the model reads 8.34 ohm for the 7 instances against 0.92 ohm for the drawn gate.

Not covered yet
---------------

- ``lna_a`` is not drawn, so no row is judged on its extraction, and the layout budget of finding S22 is not yet held against a drawn cell.
- The tlp bench of the stretch rows ``pad_ps_v`` to ``pad_nd_v`` is not run by signoff (see the ESD page).
- The 1 us supply ramp of power-gated use has only the stretch row ``ramp_fast_ua``, and its binding row belongs to the next release.
