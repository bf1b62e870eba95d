Sizing
======

Stage 1 of ``lna_a`` is a folded cascode. M1's drain is fed from VDD through the spiral Lf1 and a damped feed resistor under the PMOS header MH, the cap_cmim CF couples M1's drain to M2's source, and the spiral Lf2 returns M2's source to VSS. M2 is a common-gate device whose gate is fed through RB2 with CB2 to VSS. Stage 2 is the stacked cascode of M3 and M4. The ESD diodes at the pad are part of the input match.

``plumb-guard size specs/lna_a.toml`` (``make size``) sizes both stages from the design intent in ``specs/lna_a.toml``, the corners and limits of the locked specification and the diode table. It sweeps the operating points and noise parameters of one ``sg13_lv_nmos`` unit in ngspice, sizes the stacked cascode first and then the fold, and writes ``build/lna_a/design.json`` with every chosen value, its reason, the predictions and simulations at each corner and the steps of the printout. ``--table`` takes an existing operating-point table in place of a new sweep, and ``--pad-target`` overrides ``input.pad_target_ohm``.

The sizing writes ``design.json`` whatever its margins. Every figure that misses its limit or clears it by less than the layout allowance is printed as a line of its own and kept in ``design.json`` under ``margins``, and the command exits with 0. It exits with 1 and leaves no ``design.json`` only when it cannot size. A stale ``design.json`` is removed before the run starts, so a failed run does not leave an old one behind.

The design intent
-----------------

.. list-table::
   :header-rows: 1

   * - Entry
     - Value
     - Use
   * - ``frequency_ghz``
     - 24
     - the frequency of every figure
   * - ``pad_dc_v``
     - 0
     - the pad's DC level, at whose reverse bias the diode rows must be tabulated
   * - ``stages``
     - 2
     - the tool sizes the two-stage block only
   * - ``stage_1``
     - ``folded``
     - the topology of stage 1, where ``stacked`` sizes the stacked cascode alone
   * - ``power``
     - both stages 0.75, stage 1 tried at 0.35 to 0.55 in steps of 0.05, reference 0.05
     - shares of the power row's limit for the stacked cascode, stage 2 taking the rest of the stages' share. The fold takes only the reference's share from here.
   * - ``bias.current_factor``
     - tt 1.0, ss 0.9, ff 1.1
     - the reference's current against tt at each process corner, the estimate of about 10 % for a V_GS/R reference at 1.2 V, used until the bias is simulated
   * - ``diodes``
     - ``esd_dp``, ``esd_dn``
     - the pad cells, as rows of the diode table
   * - ``device``
     - 2 um fingers, L 0.13 um, 3 fingers an instance, gate contacted at both ends with one contact each
     - the drawn transistors
   * - ``sweep``
     - VDS of 0.2, 0.35, 0.5, 0.65, 0.8, 1.0, 1.2 and 1.35 V, VGS 0.35 to 0.95 V in 25 mV, M2 of 8, 12, 16 and 20 instances over 8
     - the operating-point table, up to 1.35 V because the drains of M1 and M2 in the fold sit near the supply (1.32 V at ff)
   * - ``input``
     - design corner ss_hot, CI of 5 ohm reactance, 14 ns for RB1 (CI + CGS + Cgs1)
     - the input network
   * - ``input.pad_target_ohm``
     - 40.77+8.43j ohm
     - Zs at the pad in the sizing's own view, as the loop of ``make check`` settled it (see The pad target)
   * - ``spirals``
     - 40000 um2 square, Q of 15 wanted
     - the spiral inversion, for the highest Q with 125 C metal
   * - ``allowance``
     - S11 3 dB, NF 0.5 dB
     - what a figure should clear its limit by, for what layout adds
   * - ``fold.densities_ma_per_um``
     - 0.075, 0.085
     - M1's current densities at tt current to try
   * - ``fold.stages``, ``fold.stage_1``
     - 0.95, and 0.7 or 0.75
     - shares of the power row's limit for both stages and for M1 and M2 together, stage 2 taking the rest. The sizing refuses a ``fold.stages`` that, added to ``power.reference`` and divided by the worst corner's bias factor, takes the whole power row at tt current, where the bias cell and the clamp must still fit. With the reference's 0.05 the stages and the reference take the whole row (12 mW at 1.2 V) at ff by the estimated factor of 1.1, so the row at the fast corners rests on the simulations, 11.51 mW at ff_cold in the bias study and the check (lna_a page).
   * - ``fold.m2_ratios``
     - 0.45, 0.6, 0.8
     - M2 instances per M1 instance, at M1's density
   * - ``fold.drop_v``
     - 0.1 V
     - the most that the feed may take from M1's drain, at which the densities are judged
   * - ``fold.cf_reactance_ohm``
     - 5 ohm
     - CF by its reactance at 24 GHz
   * - ``fold.feed_ohm``
     - 4, 8, 12, 16, 20, 25, 30 ohm
     - the damped feed's resistances, tried from the least
   * - ``fold.feed_bypass_pf``
     - 2 pF
     - the bypass of the feed node
   * - ``fold.gate2_ohm``, ``fold.gate2_bypass_pf``
     - 2 kohm, 2 pF
     - RB2 and CB2 at M2's gate
   * - ``fold.added_drain_gate_ff``, ``fold.feed_low_factor``
     - 5 fF, 0.9
     - the robustness case of the fold's stability: capacitance added from M1's drain to its gate, and the feed at the rppd's low corner (234 against 260 ohm a square)
   * - ``fold.header_finger_um``, ``fold.header_fingers``, ``fold.header_length_um``
     - 5 um, 40, 0.13 um
     - the PMOS header MH, which EN low opens

The design corner is ss_hot because the noise row binds there. The 14 ns is the project's allocation of the 100 ns enable row to the gate's RC: 2 % takes 3.9 time constants of one pole, about 55 ns, and the reference's start-up and the mirror share the rest. RB2 with CB2 takes 4 ns at M2's gate, which step 6 compares with the same 14 ns and prints beside RB1 as within or past the allocation. The DC block's 5 ohm is a tenth of the port impedance, so its plate loss stays small, and its reactance is folded into LG. CF is sized by the same 5 ohm.

Equations
---------

The reference's equations (1) and (2) are kept in sympy (``plumbguard/equations.py``), and every numeric function is generated from them, so the two cannot drift:

.. code-block:: text

   Zin = gm LS / CGST + j (omega LS - 1 / (omega CGST))                  (1)
   Zs  = 1 / (j omega C1) || (j omega LG - j / (omega CI) + Zin)          (2)

CGST is CGS in parallel with M1's input capacitance. ``Zin`` is derived from the small-signal circuit (gate current i, vgs = i / (j omega CGST), i + gm vgs through the source inductor), so the lossy form with LS = r_LS + j omega LS follows from the same derivation. The lossy ``Zs`` adds the pad's shunt conductance G1, the gate resistance and the series losses of LG, LS and CI. Im(Zs) = 0 for a branch R + jX behind a pad susceptance B gives B X^2 - X + B R^2 = 0, whose roots exist for C1 up to 1 / (2 omega R), 66.3 fF at 50 ohm and 24 GHz. For Zs = 50 ohm the branch must be 1 / (1/50 - G1 - j omega C1), which without losses gives Re(Zin) = 50 / (1 + (50 omega C1)^2). The second pass solves the real and imaginary parts of the lossy branch against that, with the spirals' losses as omega L / Q, for LS and LG together. Its result is the start of step 5, which then matches Zs on the device's own Y to the pad target.

The equations carry M1's input capacitance as Cgs plus Cgd times one plus the gain into the load on M1's drain, which is M2's source in the stacked cascode and the fold in the folded stage. Even so they leave out Cgd's feedback on Re(Zin), which is why step 5 finishes on the two-port. In the run below the equations' S11 of the input stage departs from the two-port's by 0.8 to 13 dB, in both directions.

Operating points and noise parameters
-------------------------------------

The unit is one instance of three 2 um fingers at L = 0.13 um under the kit's ``rfmode = 1``. A reference device of eight instances is simulated and every value is stored per instance, because N identical instances in parallel have N times the Y parameters and N times the noise correlation matrix: Fmin stays, Rn divides by N and Yopt multiplies by N (``plumbguard/operating.py``). Each corner of the limits file and each drain voltage is one ngspice run over the gate voltages, and each corner and M2 count one run of the cascode stack with M2's gate and drain at the corner's VDD. The runs spread over the workers, one run folder each. The stack serves stage 2 and the stacked cascode. The fold reads M1 at the corner's VDD less the feed's drop and M2 at the corner's VDD, both at M1's density.

.. list-table::
   :header-rows: 1

   * - Figure
     - From
   * - gm, gds, Cgg, Cgd, Cgs = Cgg - Cgd, fT = gm / (2 pi Cgg)
     - Y parameters at 1 GHz, common source, bulk on source
   * - Y at 24 GHz
     - two AC runs, gate and drain driven
   * - VDSAT, model gate resistance
     - the PSP operating-point values ``vdss`` and ``rg``
   * - Fmin, Rn, Yopt at 24 GHz
     - the fit below
   * - VDS1, VDSAT1, VGS2, middle-node capacitance
     - the stack, per M1 instance, the capacitance from a current injected at 24 GHz

Under ``rfmode = 1`` the model's non-quasi-static charge is on, and its operating-point ``cgg`` then holds only part of the gate charge (0.55 fF intrinsic against 8.2 fF from Y for one instance at tt, VGS 0.55 V), so the table takes the capacitances from Y. The two tests that compare Cgg and fT with the operating-point values are listed misses.

The noise parameters come from NF at seven source admittances, a centre and six points on a circle around an estimate of Yopt, by least squares on Lane's linear form F = A + B Gs + (C + B Bs^2 + D Bs) / Gs (``plumbguard/noise.py``). The fit refuses fewer than four points, a set of rank below four, a condition number above 1e4, an unphysical result and a residual above 1e-5. The source resistor is held at 290 K by ``dtemp``: ngspice 45 reads an instance ``temp`` in its noise as an offset from tnom, so ``temp=16.85`` gives 317 K. Every sweep run carries a lone source resistor that must read a noise factor of one within 1e-5. ngspice's own ``.sp`` NFmin refers the added noise to the circuit temperature. The stacked sizing's steps in ``design.json`` give it referred to 290 K beside the fit at every corner, and in the run below the two agree to the printed 0.01 dB.

The model's NFmin falls again at densities where fT drops below the frequency, because the current and its noise vanish with the gain. Those densities are left out, since the following stage's noise would take over there.

Gate resistance
---------------

The drawn gate's resistance follows salicided GatPoly at 7.0 ohm/sq with 3100 ppm/K (SG13G2 Process Specification Rev. 1.2, section 2.7) and 15 ohm per GatPoly contact (section 2.14), with one third of the finger's resistance for one contacted end and one twelfth for both, the fingers in parallel (``plumbguard/gate.py``). The model's gate resistance per instance is RGO + RSHG (W_f / (3 NGCON) + XGWE) / (NGCON L) / NF + RINT / (W_f L_f NF), with RGO = 40 ohm per instance. Every split of M1's fingers into equal instances of three or more fingers is simulated at the design corner, and the one nearest the drawn gate is kept. The split must keep the sweep's three fingers an instance, or the sizing stops. Below three fingers the model lengthens the charge and adds about 35 % to Cgg.

The order
---------

The printout numbers the steps of the fold as below.

.. list-table::
   :header-rows: 1

   * - Step
     - Chosen
     - Rule
   * - 1
     - the operating-point table, then the stacked cascode
     - the sweep above at the four corners. The stacked cascode is then sized in full by its own rules (``plumbguard/sizing.py``), with its input network matched to 50 ohm, and kept in ``design.json`` under ``stacked``.
   * - 2
     - M1's density in the fold, stage 2's density
     - each density of ``fold.densities_ma_per_um`` at tt current, scaled at each corner by the bias factor, with M1's drain at the corner's VDD less ``fold.drop_v``. A density is left out when it lies outside the sweep, or when fT falls below 24 GHz or VDS1 is not above VDSAT1 at some corner. The rest all go to step 3, because NFmin still falls at the sweep's end while a narrower M1 needs less LS than a spiral gives. Stage 2 keeps the stacked rule, the density of least worst-corner NFmin with M3 in saturation at every corner and the least M4 that does not cut it.
   * - 3
     - stage currents, M1 and M2, the build
     - for each density, stage-1 share and M2/M1 ratio, the power row's current divided by the largest bias factor is shared out by ``fold.stage_1`` (M1 and M2 together) and the rest of ``fold.stages`` (stage 2). M1 takes I1 / (1 + ratio) at the density in whole instances, M2 the ratio of M1's count, and both run at one density. M3 is sized at stage 2's density and M4 by its ratio. Steps 5 to 7 are run with the least feed, the input stage is predicted and both stages are simulated at every corner in both views. The build kept is the one of least worst-corner NF among those whose worst-corner S21 holds 10 dB, or of highest worst-corner S21 when none does. A tie goes to the lower density, then share, then ratio. A build that cannot be sized is printed with the reason and left out. M1's gate is then split as above.
   * - 4
     - damped feed
     - each resistance of ``fold.feed_ohm`` from the least, at its low corner and with 5 fF added from M1's drain to its gate, in the stability deck of the build of step 3 (S parameters from 1 to 50 GHz at 50 points) at every corner in both views. The least resistance whose least mu is at least 1 is kept, or the largest, flagged as unmet, when none is. The drop at M1's highest current is printed and flagged when it passes ``fold.drop_v``. When the chosen feed is not the first, on which step 3 built, the build is made again with it and must keep its instance counts; otherwise the build of step 3 stands.
   * - 5
     - CGS, LS, LG, CI at ss_hot
     - against the pad's design view, whose C1 is the midpoint of the kit and junction views. The lossy equations for Zs = 50 ohm give the start, and the device's own Y with the spirals' two-ports matches Zs at the pad to ``input.pad_target_ohm``. CGS sets Re(Zopt) at the gate to the resistance the gate sees (PCSNIM), and it is raised in 5 fF steps when no drawable LS and LG match. Each pass refits only d of the spirals it has, so the settled LS and LG are then inverted afresh. Where a fresh geometry differs and has a higher Q at 125 C, the passes run again from it, and the settling of lower series loss (LS / Q_LS + LG / Q_LG at 125 C) is kept. The first settling is kept at equal loss and when the second does not settle. The load on M1's drain is the impedance into the fold through both stages, and steps 5 to 7 are repeated until that load settles within 5 %, at most eight times.
   * - 6
     - RB1
     - the largest 100 ohm step with RB1 (CI + CGS + Cgs1) within 14 ns at the corner of most capacitance, the MIM capacitors at their corner value. RB2 and CB2 come from the intent, and their product is printed beside RB1 as within or past the same 14 ns.
   * - 7
     - CF, Lf1, Lf2, CC, LD1, LD2, COUT at ss_hot
     - CF by its reactance. Lf1 and Lf2 are one geometry whose two shunts resonate the fold node between M1's drain, CF and M2's source. That geometry is inverted again at the settled inductance and replaced when the new one has more Q. CC is five times M3's Cgg. LD1 resonates M2's drain with CC in series with M3's input. LD2 resonates M4's drain and, with the series COUT, matches 50 ohm to that node's loss.
   * - 8
     - spirals
     - each inductance inverted for the highest Q with 125 C metal within the area, and Q printed at every corner. Within each settling of step 5 LG and LS keep the width, space and turns that they start with and only d is fitted again, unless that geometry cannot reach the inductance, so the width cannot swing between passes. The fresh inversion after the settling is what lets their width change.
   * - 9
     - predictions, simulations, noise split
     - the split of F - 1 at ss_hot in both views from the fold's deck. S11 and NF of the input stage at every corner in both views by the noise-correlation algebra of M1 with its network, with S11 by the lossy equations beside it. S21, S11 and NF of both stages from the fold's deck at every corner in both views, beside their two-port algebra. Then the margins.

The input stage is M1 with its input network, loaded by the impedance into the fold from M1's drain through both stages into 50 ohm. M2 and stage 2 add to its NF, so its prediction is a lower bound. A prediction is named in the margins when its S11 lies less than 3 dB under -10 dB or its NF less than 0.5 dB under 5.5 dB, at any corner in either view, with its value, the limit and the allowance. A simulated figure of both stages is named when its S11 or NF misses the limit or clears it by less than the allowance, or when its S21 lies below 10 dB, with its value and its margin.

Both stages are simulated in ngspice (``benches/fold_stage.spice``). M1 to M4 are the kit's devices with every bulk at VSS, the spirals are the project's model, and CI, CGS, CF, CC and COUT are ideal capacitors with the MIM plate resistance. RB1, RB2 and the feed resistor are ideal resistors at the corner's temperature. The header is an ``sg13_lv_pmos`` of 40 fingers of 5 um with its gate at VSS, so it is on. Each gate is biased at the VGS that the table gives for its device's density and drain voltage, and stage 2's gate is fed through a noiseless 1 Mohm. The ports are 50 ohm, the load noiseless and the source at 290 K. The stability deck is the same circuit between S-parameter ports, and the split deck adds a noise run whose output noise is read source by source. The two-port algebra of the same circuit is printed beside each simulation.

The deck reads 4.1 to 4.9 dB less S21 and 0.1 to 0.5 dB more NF than the algebra in the run below. In the fold the sources of M1 and M2 sit at VSS, so of the four devices only M4 has its source above its bulk, which the table's devices, with their bulk on their source, leave out. On a small build of the stacked cascode the deck with every bulk on its source agrees with the algebra within 1 dB of S21 at tt and ss_hot (``tests/test_sizing.py``). No such comparison has been run on the fold, so the cause of the fold's gap is not established. These simulations decide the build of step 3.

The pad target
--------------

``input.pad_target_ohm`` is the Zs at the pad, in the sizing's own view, that the loop of ``make check`` settled on. The sizing's own view is the design view at ss_hot with LS and LG as the inductances of the solve, each with its spiral's loss per henry, the MIM capacitors at their typical value and RB1 left out. The predictions take the drawn spirals' two-ports, the corner's capacitor values and RB1 instead.

``make check`` runs ``plumb-guard check`` with ``--design build/lna_a/design.json --rounds 3`` (``lna_check`` and ``_loop_round`` in ``plumbguard/cli.py``, ``next_round`` in ``plumbguard/check.py``). After each round the loop simulates Zs into the pad of the checked netlist at the design corner in both diode views, with the output in 50 ohm. It stops when every figure clears its limit by the allowance (rows without an allowance need only hold), or when the views' mean Zs reflects no more than 0.05 against 50 ohm, since the misses are then not the match's. Otherwise it sizes again with the target moved by the mean's difference from 50 ohm, on the same operating-point table, writes that design's schematic and netlist under ``loop/round<n>`` in the check's output, and checks them in the next round. The last round does not size again, and the loop does not write the target into ``specs/lna_a.toml``.

.. list-table:: The loop of ``make check`` in the run before, on the design of an earlier sizing run, working tree of commit 0966294, 2026-12-22
   :header-rows: 1

   * - Round
     - Target (ohm)
     - Mean Zs at the pad (ohm)
     - Reflection
     - Decision
   * - 1
     - 47.2+8.2j
     - 56.4-0.2j
     - 0.060
     - size again at 40.8+8.4j ohm
   * - 2
     - 40.8+8.4j
     - 50.1+2.5j
     - 0.025
     - stop

The target of the second round, 40.77+8.43j ohm, was then set in ``specs/lna_a.toml``. In the run below step 5 matches Zs of 40.8+8.4j ohm at the pad in the sizing's own view, in 5 passes.

Results
-------

The figures below are from ``plumb-guard size specs/lna_a.toml --output build/lna_a --workers 6`` on the working tree of commit 0966294 on 2026-12-22, with ``fold.stages`` 0.95 and ``fold.stage_1`` of 0.7 and 0.75, as printed and as written to ``build/lna_a/design.json``. The run took 200 ngspice runs, eight of them for a final build with the chosen feed that repeated the build of step 3. The same command on the working tree of commit 29a5da2 on 2026-12-22, which keeps the build of step 3 when the first feed holds, wrote the same design and schematic in 192 ngspice runs: 48 for the operating-point table, 45 for the rest of the stacked cascode, and 99 for the fold (eleven builds of eight runs, M1's gate split, eight stability runs and two runs of the noise split). The shares were 0.9 and 0.65 and 0.7 in an earlier run of the same working tree, before LS and LG were inverted afresh, and the check on that design read NF 5.517 dB at ss_hot in the junction view, 0.017 dB past the limit. The larger shares hold the power row in the simulations (11.51 mW at ff_cold in the check of the present design).

The stacked cascode is still sized first and kept in ``design.json`` under ``stacked`` for the study of stage 1's middle node (``lna_a`` page, section "Stage 1's middle node and the noise split"). In this run it reads S21 10.1 dB at ss_hot in both views, and NF 7.71 dB in the kit view and 7.83 dB in the junction view there.

.. list-table:: M1's densities in the fold, step 2 of the same run (M1's drain at VDD less 0.1 V)
   :header-rows: 1

   * - Density at tt (mA/um)
     - Worst-corner NFmin (dB)
     - VDS1, VDSAT1 at ss_hot (V)
     - fT at ss_hot (GHz)
   * - 0.075
     - 2.20 (ss_hot)
     - 0.98, 0.277
     - 41.8
   * - 0.085
     - 2.17 (ss_hot)
     - 0.98, 0.289
     - 44.0

ss_hot has the least fT and the least headroom of the four corners at both densities. Stage 2 takes M4/M3 of 1 at 0.046 mA/um by the stacked cascode's rule of step 2.

.. list-table:: Builds of step 3 of the same run, both stages simulated (every worst S21 at ss_hot in the kit view, every worst NF at ss_hot in the junction view)
   :header-rows: 1

   * - Density (mA/um)
     - Stage 1
     - M2/M1
     - M1, M2 instances
     - M1, M2, stage 2 (mA)
     - Worst S21 (dB)
     - Worst NF (dB)
   * - 0.075
     - 0.7
     - 0.45
     - 10, 4
     - 4.55, 1.82, 2.27
     - 12.5
     - 5.82
   * - 0.075
     - 0.7
     - 0.6
     - 9, 5
     - 4.09, 2.27, 2.27
     - 13.0
     - 5.59
   * - 0.075
     - 0.7
     - 0.8
     - 8, 6
     - 3.64, 2.73, 2.27
     - 13.3
     - 5.47
   * - 0.075
     - 0.75
     - 0.45
     - 10, 4
     - 4.87, 1.95, 1.82
     - 12.7
     - 5.66
   * - 0.075
     - 0.75
     - 0.6
     - 9, 5
     - 4.38, 2.44, 1.82
     - 13.2
     - 5.45
   * - 0.075
     - 0.75
     - 0.8
     - 8, 6
     - 3.90, 2.92, 1.82
     - 13.4
     - 5.35
   * - 0.085
     - 0.7
     - 0.45
     - not built
     - CGS, LS and LG of the input network did not settle in 12 passes
     - none
     - none
   * - 0.085
     - 0.7
     - 0.6
     - 8, 5
     - 3.92, 2.45, 2.27
     - 13.3
     - 5.47
   * - 0.085
     - 0.7
     - 0.8
     - 7, 6
     - 3.43, 2.94, 2.27
     - 13.4
     - 5.38
   * - 0.085
     - 0.75
     - 0.45
     - 9, 4
     - 4.72, 2.10, 1.82
     - 13.0
     - 5.51
   * - 0.085
     - 0.75
     - 0.6
     - 8, 5
     - 4.20, 2.62, 1.82
     - 13.4
     - 5.35
   * - 0.085
     - 0.75
     - 0.8
     - 7, 6
     - 3.67, 3.15, 1.82
     - 13.5
     - 5.29

Every build holds 10 dB of S21 at every corner, so the one of least worst-corner NF is kept, 0.085 mA/um with stage 1 at 0.75 and M2/M1 at 0.8.

.. list-table:: Chosen elements, same run
   :header-rows: 1

   * - Element
     - Value
     - Reason
   * - density
     - 0.085 mA/um at tt current, 0.0874 mA/um after the instances are rounded
     - least worst-corner NF of the builds, 5.29 dB at ss_hot in the junction view. Worst-corner NFmin 2.17 dB (ss_hot).
   * - M1, M2
     - 7 instances (42 um) and 6 (36 um), 3.67 and 3.15 mA
     - stage 1 at 0.75 of the limit, M2/M1 0.8
   * - M3, M4
     - 7 instances each (42 um), 1.82 mA
     - stage 2 at 0.2 of the limit, 0.043 mA/um after the instances are rounded
   * - reference
     - 0.45 mA
     - 0.05 of the limit
   * - gate of M1
     - 7 instances of ng 3, 8.34 ohm in the model
     - nearest the drawn 21 fingers' 0.92 ohm at ss_hot
   * - C1
     - 109.9 fF kit, 153.6 fF junction, 131.7 fF design
     - two 50-finger cells
   * - feed
     - 4 ohm
     - the least candidate. Its least mu is 1.0000 (ff_cold, junction view) at 3.6 ohm with 5 fF added, and it drops 16 mV at M1's highest current.
   * - CGS
     - 15.3 fF
     - sets Re(Zopt) at the gate to the 32.4 ohm the gate sees
   * - LS, LG
     - 99.5 pH, 571.6 pH
     - Zs of 40.8+8.4j ohm at the pad in the sizing's own view, in 5 passes
   * - CI, RB1
     - 1.326 pF, 9.2 kohm
     - CI of 5 ohm at 24 GHz, and RB1 (CI + CGS + Cgs1) of 13.94 ns at ss_hot
   * - RB2, CB2
     - 2 kohm, 2 pF
     - from the intent, 4.0 ns, within the 14 ns allocation
   * - CF
     - 1.326 pF
     - 5 ohm at 24 GHz
   * - Lf1, Lf2
     - 923.8 pH each
     - resonate the fold node at ss_hot
   * - feed bypass, header MH
     - 2 pF, 40 fingers of 5 um at L 0.13 um
     - from the intent
   * - CC
     - 300.7 fF
     - five times M3's Cgg
   * - LD1
     - 496.0 pH
     - resonates M2's drain at ss_hot
   * - LD2, COUT
     - 618.4 pH, 27.3 fF
     - match 50 ohm to the 1228 ohm loss at M4's drain

.. list-table:: Spirals of the same run, inverted within 200 x 200 um, Q from one end with the other grounded
   :header-rows: 1

   * - Spiral
     - w, s, d (um), turns
     - L (pH)
     - Q tt
     - Q ss_hot
     - Q ff_cold
     - Q ff_hot
   * - LG
     - 8, 2.1, 76.68, 2
     - 571.6
     - 18.6
     - 16.3
     - 20.8
     - 16.3
   * - LS
     - 8.5, 2.1, 47.03, 1
     - 99.5
     - 17.2
     - 14.5
     - 20.1
     - 14.5
   * - Lf1, Lf2
     - 4.5, 2.1, 110.01, 2
     - 923.7
     - 13.1
     - 11.7
     - 14.5
     - 11.7
   * - LD1
     - 6.5, 2.1, 66.64, 2
     - 496.0
     - 17.1
     - 15.0
     - 19.2
     - 15.0
   * - LD2
     - 8, 2.1, 82.26, 2
     - 618.4
     - 18.2
     - 16.0
     - 20.4
     - 16.0

Q is the inversion's own figure, -Im(Y11)/Re(Y11) with the oxide and substrate branch, as on the spiral model page. LS, Lf1 and Lf2 stay below the wanted 15 at 125 C, and LD1 lies below it by less than 0.05 (14.95 in ``design.json``). LS is 8.5 um wide with Q 14.5 at 125 C. Neither the printout nor ``design.json`` records which of step 5's two settlings was kept. The equations take the loss of the series branch alone.

.. list-table:: Predicted at 24 GHz, input stage, same run, the equations' S11 in parentheses
   :header-rows: 1

   * - Corner
     - VDS1 (V)
     - NFmin (dB)
     - S11 kit (dB)
     - S11 junction (dB)
     - NF kit (dB)
     - NF junction (dB)
   * - tt
     - 1.185
     - 1.54
     - -17.0 (-19.2)
     - -20.1 (-12.2)
     - 2.45
     - 2.63
   * - ss_hot
     - 1.067
     - 2.16
     - -15.0 (-25.2)
     - -24.2 (-14.5)
     - 3.38
     - 3.56
   * - ff_cold
     - 1.304
     - 1.18
     - -17.2 (-16.4)
     - -17.2 (-11.0)
     - 1.87
     - 2.04
   * - ff_hot
     - 1.304
     - 2.04
     - -17.5 (-21.8)
     - -25.7 (-12.6)
     - 3.25
     - 3.50

.. list-table:: Both stages simulated at 24 GHz, same run, the two-port algebra in parentheses
   :header-rows: 1

   * - Corner
     - View
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
   * - tt
     - kit
     - 18.5 (23.0)
     - -23.3 (-17.0)
     - 3.42 (3.20)
   * - tt
     - junction
     - 18.6 (23.1)
     - -20.2 (-20.1)
     - 3.58 (3.35)
   * - ss_hot
     - kit
     - 13.5 (17.6)
     - -19.3 (-15.0)
     - 5.19 (4.71)
   * - ss_hot
     - junction
     - 13.6 (17.8)
     - -24.6 (-24.2)
     - 5.29 (4.81)
   * - ff_cold
     - kit
     - 21.4 (26.2)
     - -28.5 (-17.2)
     - 2.50 (2.38)
   * - ff_cold
     - junction
     - 21.4 (26.3)
     - -17.8 (-17.2)
     - 2.65 (2.53)
   * - ff_hot
     - kit
     - 16.6 (21.2)
     - -23.5 (-17.5)
     - 4.48 (4.23)
   * - ff_hot
     - junction
     - 16.7 (21.4)
     - -19.7 (-25.7)
     - 4.67 (4.41)

The algebra's S11 of both stages is the input stage's predicted S11, since both take the same load on M1's drain. Every corner holds 10 dB of S21, -10 dB of S11 and 5.5 dB of NF in both views. NF at ss_hot is the figure closest to its limit.

.. list-table:: Split of F - 1 at ss_hot, same run, in % of F - 1
   :header-rows: 1

   * - Source
     - Kit view
     - Junction view
   * - M1
     - 27.3
     - 24.3
   * - M1 gate resistance
     - 10.7
     - 13.9
   * - M2
     - 15.5
     - 15.1
   * - M2 gate resistance
     - 1.9
     - 1.5
   * - M3
     - 3.5
     - 3.2
   * - M3 gate resistance
     - 3.8
     - 3.6
   * - M4
     - 12.9
     - 12.1
   * - M4 gate resistance
     - 0.8
     - 0.7
   * - LG
     - 10.5
     - 13.5
   * - LS
     - 1.1
     - 1.4
   * - Lf1
     - 1.5
     - 1.5
   * - Lf2
     - 1.5
     - 1.5
   * - LD1
     - 5.3
     - 5.0
   * - LD2
     - 1.0
     - 0.9
   * - header
     - 0.1
     - 0.1
   * - rest
     - 2.6
     - 1.5
   * - F - 1
     - 2.303
     - 2.384

Each row is its sources' output noise power over that of the source resistor, from one noise run of the fold's deck. A transistor's row holds all its instances' noise but the PSP gate resistance generator, which has a row of its own. A spiral's row holds every resistor of its model. The rest is the pad's loss, RB1, RB2, the feed resistor and the plate resistance of CI, CF, CC and COUT.

.. list-table:: Margins named by the same run
   :header-rows: 1

   * - Figure
     - Corner, view
     - Value (dB)
     - Limit (dB)
     - Margin (dB)
   * - NF of both stages
     - ss_hot, kit
     - 5.19
     - 5.5
     - 0.31, less than the 0.5 dB allowance
   * - NF of both stages
     - ss_hot, junction
     - 5.29
     - 5.5
     - 0.21, less than the 0.5 dB allowance

No input-stage prediction comes within its allowance, and no other simulated figure misses its limit or comes within its allowance.

Benchmark
---------

The benchmark was run at commit ec4b005 on the stacked design and has not been run on the fold, so its figures compare the solver with the stacked sizing only.

``make perf`` (``perf/differential_evolution.py``, outside CI) sizes the same input stage with scipy's differential evolution over VGS, the instance count, CGS, LS and LG, one ngspice run of M1's unit per evaluation, at the corner and view of the tool's highest predicted input-stage NF. It stops at the first evaluation that meets the tool's worst input-stage S11 and NF over all corners and views, within the tool's M1 current and with fT at or above 24 GHz. In the run of commit ec4b005 on 2026-12-22 (seed 1, population 75, 8 workers) it took 1576 ngspice runs against the tool's 81, a ratio of 19.5, and stopped at NF 3.36 dB and S11 -19.5 dB with 20 instances at 0.030 mA/um. That is 0.27 dB below the tool's NF at that one corner and view, because the solver holds one corner and trades match for noise where the tool matches its design view exactly. The tool's 81 runs include the 45 that size stage 2 and simulate both stages, which the solver does not do. The count does not depend on the worker count. Without the fT bound an earlier version of the script met the targets after 386 runs at 0.005 mA/um, where fT is 9 GHz, which is the reason for the bound.

Checks
------

The tests hold the sizing's figures to a second method or to hand cases at the edges of its rules. Rows marked stacked run on the stacked cascode's build, and the fold shares the function they test where the row says so.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method or case
     - Agreement
   * - Zin and Zs of the equations
     - ngspice ``.sp`` of the ideal network (``benches/input_network.spice``, ``tests/test_equations.py``)
     - 1e-4, where a factor of 2 on any element or a wrong sign of any term moves Zs by more than 1 %
   * - the noise fit
     - a passive two-port whose Fmin, Rn and Yopt are known by hand (``tests/test_noise.py``)
     - 0.1 %
   * - the noise-correlation algebra
     - ngspice ``.noise`` of a cascade, a feedback impedance and two copies in parallel (``tests/test_noise.py``)
     - 1e-4 of the noise factor
   * - predicted S11 and NF of the input stage
     - ngspice run of M1 (ten instances) with CGS, the spiral models, CI, RB1 and the pad, its drain loaded by 5 ohm (``benches/input_stage.spice``, ``tests/test_sizing.py``). The fold's predictions use the same function.
     - 0.5 % in Zs, 0.05 dB in S11 and 0.01 dB in NF with the bulk on the source as in the table, 5 %, 1 dB and 0.1 dB with the bulk at VSS as in the stage
   * - gm, per-instance scaling
     - the operating-point gm, and a run of four instances against eight (``tests/test_operating.py``)
     - 2 %, and 1e-6 in the current, gm, gds, capacitances, gate resistance, Y and noise parameters
   * - model gate resistance
     - the PSP formula by hand (``tests/test_gate.py``)
     - 1e-6
   * - drawn gate resistance
     - hand cases of one and both contacted ends, and at 125 C (``tests/test_gate.py``)
     - 1e-5, and 1e-12 at 125 C
   * - VDS1 of the stack (stage 2, stacked)
     - M1 alone at that VDS1 and current needs the stack's VGS (``tests/test_sizing.py``)
     - 5 mV
   * - resonance of a spiral, as LD1 and LD2 are resonated
     - ``spiral_ac`` bench in ngspice of a spiral that the same step resonates with 80 fF (``tests/test_sizing.py``)
     - 1 % of the capacitor's susceptance
   * - the output match (stacked)
     - the M4 drain's admittance by hand, with LD2's model and COUT into 50 ohm (``tests/test_sizing.py``). The fold uses the same function.
     - 1 % of the loss, 0.5 % of the node's susceptance
   * - ngspice's NFmin referred to 290 K
     - a hand case at 27 C and 125 C (``tests/test_sizing.py``)
     - 1e-3 dB
   * - S21, S11 and NF of both stages (stacked)
     - the two-port algebra against the two-stage deck with every bulk on its source, at tt and ss_hot (``tests/test_sizing.py``)
     - 1 dB, 2 dB and 0.3 dB. The deck with every bulk at VSS reads more than 2 dB less S21 at every corner in both views.
   * - input-stage margins
     - predictions at and 0.001 dB either side of the allowance (``tests/test_sizing.py``)
     - a figure exactly at the allowance passes, and 0.001 dB past it is named
   * - margins of both stages
     - NF of 5.0, 5.001 and 5.501 dB, S11 of -13.0, -12.999 and -9.999 dB, S21 of 10.0 and 9.999 dB against 5.5 dB, -10 dB and 10 dB (``tests/test_fold.py``)
     - no line, less than the allowance, and a miss, in that order. S21 at 10.0 dB is not named and at 9.999 dB is.
   * - M1's density in the fold
     - hand cases of step 2: VDS1 at VDD less the drop, the corner density by the bias factor, fT of 23.99 and 24.01 GHz, VDSAT1 of 0.981 and 0.979 V against a VDS1 of 0.98 V, and a corner outside the sweep (``tests/test_fold.py``)
     - each case kept or left out with its reason
   * - choice of the build
     - hand builds, each in both orders (``tests/test_fold.py``)
     - least worst NF of those holding S21, highest S21 when none does, a tie to the lower density, S21 of exactly 10 dB holding and 9.999 dB not
   * - resonance of the fold node
     - the node's admittance by hand from M1's drain, CF, M2's source and the chosen spiral's model, for about 100 fF at the node (``tests/test_fold.py``)
     - 1 % of the susceptance of 100 fF, the inductance within 30 % of 2 / (omega^2 100 fF). A node without capacitance fails.
   * - noise split of the fold
     - F - 1 of the same deck, on a build from a small table (``tests/cases/operating_fold.json``, ``tests/test_fold.py``)
     - 1 % in both views, with rows for Lf1, Lf2, the header and M2
   * - the fold's whole order
     - the same small build, one density, share and ratio, feeds of 4 and 8 ohm (``tests/test_fold.py``)
     - the steps printed, the feed one of the candidates, six spirals, eight predictions and eight simulations, every recorded margin line is in the printout, and ``design.json`` reads back as folded (header 200 um wide) and as its stacked design
   * - LS and LG after step 5's fresh inversion
     - on the same small build, their loss (L / Q at 125 C) against fresh inversions at the same inductances (``tests/test_fold.py``)
     - at most 2 % more loss than the fresh inversions
   * - choice between the two settlings of the input network
     - stand-in networks: two settlings of unequal loss in both orders, no fresh geometry of higher Q, a second settling that fails, and two of equal loss (``tests/test_fold.py``)
     - the lower loss kept, and the first settling in the other three cases, with no second settling when no geometry is better
   * - the fold's intent
     - ``[fold]`` sections with a falling, repeated or empty feed list, a low factor above 1, a stage-1 share at ``fold.stages``, a fractional header finger count, a zero drop and a text reactance, an unknown ``stage_1`` and a missing ``[fold]`` (``tests/test_fold.py``)
     - each refused with its reason
   * - the shares against the power row
     - ``fold.stages`` of 1.03 and 1.04 with a reference of 0.06 and a worst bias factor of 1.1 (``tests/test_fold.py``)
     - 1.03 accepted, and 1.04, whose sum with the reference over 1.1 is the whole row, refused

``tests/test_sizing.py`` also runs ``plumb-guard size`` with a garbled and a missing intent, a missing diode table and no ngspice on the path, and each exits with 1 and leaves no ``design.json`` in place of a stale one.

The table's device has its bulk on its source, while in the stage the bulk stays at VSS and LS lifts M1's source. The input-stage check above allows 5 % in Zs for that, and the prediction leaves it out. The junction view leaves out the drawn series resistance of the diode fingers and contacts. The algebra of both stages leaves out the header, the feed resistor and its bypass, RB2 and CB2 (M2's gate is at AC ground there) and stage 2's 1 Mohm gate feed, all of which the deck holds. No test compares the fold's deck with its algebra, and the fold's stability runs are exercised only by the small build, which checks that a candidate feed is chosen, not its mu.
