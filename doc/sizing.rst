Sizing
======

``plumb-guard size specs/lna_a.toml`` (``make size``) sizes the input stage of ``lna_a`` in the order of the reference's co-design flow, with the ESD diodes as part of the input match. It reads the design intent in ``specs/lna_a.toml``, the corners and limits of the locked specification, and the diode table, sweeps the operating points and noise parameters of one ``sg13_lv_nmos`` unit in ngspice, and writes ``build/lna_a/design.json`` with every chosen value, its reason and the predicted S11 and NF at each corner. The printout carries the same steps. A run that cannot size, or whose prediction misses a limit by less than the layout allowance, prints why, exits with 1 and leaves no ``design.json``.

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
     - the pad's DC level; the diode rows must be tabulated at the reverse bias it gives
   * - ``stages``
     - 2
     - the tool sizes the two-stage block only
   * - ``power``
     - both stages 0.75, stage 1 tried at 0.35 to 0.55 in steps of 0.05, reference 0.05
     - shares of the power row's limit, stage 2 taking the rest of the stages' share; the rest is kept for the bias spread and the clamp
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
     - VDS 0.2 to 0.8 V in five steps, VGS 0.35 to 0.95 V in 25 mV, M2 of 8, 12, 16 and 20 instances over 8
     - the operating-point table
   * - ``input``
     - design corner ss_hot, CI of 5 ohm reactance, 14 ns for RB1 (CI + CGS + Cgs1)
     - the input network
   * - ``spirals``
     - 40000 um2 square, Q of 15 wanted
     - the spiral inversion, for the highest Q with 125 C metal
   * - ``allowance``
     - S11 3 dB, NF 0.5 dB
     - what a prediction must clear its limit by, for what layout adds

The design corner is ss_hot because the noise row binds there. The 14 ns is the project's allocation of the 100 ns enable row to the gate's RC: 2 % takes 3.9 time constants of one pole, about 55 ns, and the reference's start-up and the mirror share the rest. The DC block's 5 ohm is a tenth of the port impedance, so its plate loss stays small, and its reactance is folded into LG.

Equations
---------

The reference's equations (1) and (2) are kept in sympy (``plumbguard/equations.py``), and every numeric function is generated from them, so the two cannot drift:

.. code-block:: text

   Zin = gm LS / CGST + j (omega LS - 1 / (omega CGST))                  (1)
   Zs  = 1 / (j omega C1) || (j omega LG - j / (omega CI) + Zin)          (2)

CGST is CGS in parallel with M1's input capacitance. ``Zin`` is derived from the small-signal circuit (gate current i, vgs = i / (j omega CGST), i + gm vgs through the source inductor), so the lossy form with LS = r_LS + j omega LS follows from the same derivation. The lossy ``Zs`` adds the pad's shunt conductance G1, the gate resistance and the series losses of LG, LS and CI. Im(Zs) = 0 for a branch R + jX behind a pad susceptance B gives B X^2 - X + B R^2 = 0, whose roots exist for C1 up to 1 / (2 omega R), 66.3 fF at 50 ohm and 24 GHz. For Zs = 50 ohm the branch must be 1 / (1/50 - G1 - j omega C1), which without losses gives Re(Zin) = 50 / (1 + (50 omega C1)^2). The second pass solves the real and imaginary parts of the lossy branch against that, with the spirals' losses as omega L / Q, for LS and LG together.

Operating points and noise parameters
-------------------------------------

The unit is one instance of three 2 um fingers at L = 0.13 um under the kit's ``rfmode = 1``. A reference device of eight instances is simulated and every value is stored per instance, because N identical instances in parallel have N times the Y parameters and N times the noise correlation matrix: Fmin stays, Rn divides by N and Yopt multiplies by N (``plumbguard/operating.py``). Each corner of the limits file and each drain voltage is one ngspice run over the gate voltages, and each corner and M2 count one run of the cascode stack with M2's gate and drain at the corner's VDD. The runs spread over the workers, one run folder each.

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

The noise parameters come from NF at seven source admittances, a centre and six points on a circle around an estimate of Yopt, by least squares on Lane's linear form F = A + B Gs + (C + B Bs^2 + D Bs) / Gs (``plumbguard/noise.py``). The fit refuses fewer than four points, a set of rank below four, a condition number above 1e4, an unphysical result and a residual above 1e-5. The source resistor is held at 290 K by ``dtemp``: ngspice 45 reads an instance ``temp`` in its noise as an offset from tnom, so ``temp=16.85`` gives 317 K. Every sweep run carries a lone source resistor that must read a noise factor of one within 1e-5. ngspice's own ``.sp`` NFmin refers the added noise to the circuit temperature. Referred to 290 K it agrees with the fit within 1.4e-6 at every corner under ``rfmode = 1``, and the printout gives both.

The model's NFmin falls again at densities where fT drops below the frequency, because the current and its noise vanish with the gain. Those densities are left out, since the following stage's noise would take over there.

Gate resistance
---------------

The drawn gate's resistance follows salicided GatPoly at 7.0 ohm/sq with 3100 ppm/K (SG13G2 Process Specification Rev. 1.2, section 2.7) and 15 ohm per GatPoly contact (section 2.14), with one third of the finger's resistance for one contacted end and one twelfth for both, the fingers in parallel (``plumbguard/gate.py``). The model's gate resistance per instance is RGO + RSHG (W_f / (3 NGCON) + XGWE) / (NGCON L) / NF + RINT / (W_f L_f NF), with RGO = 40 ohm per instance. Every split of M1's fingers into equal instances of three or more fingers is simulated at the design corner, and the one nearest the drawn gate is kept. Below three fingers the model lengthens the charge and adds about 35 % to Cgg.

The order
---------

.. list-table::
   :header-rows: 1

   * - Step
     - Chosen
     - Rule
   * - 1
     - the operating-point table
     - the sweep above at the four corners
   * - 2
     - current density and M2's width
     - for each M2 ratio, the density of least worst-corner NFmin, each corner at its own current (the bias factor) and its own VDS1 from the stack, among the densities with fT at or above 24 GHz and M1's VDS1 at or above VDSAT1 at every corner; the least M2 whose saturation bound does not cut that density
   * - 3
     - stage currents, widths and the gate split
     - the stages' current from the power row divided by the largest bias factor; for each share of stage 1, M1 = I1 / density in whole instances, M3 at the same density, M2 and M4 by the ratio, steps 5 to 9 run, and both stages simulated at every corner in both views; the split kept is the one of least worst-corner NF among those whose worst-corner S21 holds 10 dB, or of highest worst-corner S21 when none does
   * - 4
     - C1
     - the kit view (the diode models at 24 GHz and the extracted wiring), the junction view (junction at bias and wiring) and their midpoint, to which the match is sized
   * - 5
     - CGS, LS, LG
     - first pass on the ideal equations with Re(Zin) = 50 ohm and the smaller root; second pass for Zs = 50 ohm, started from the lossy equations and finished on the device's own Y and the spirals' two-ports, with the spirals inverted for each LS and LG and their Q at the design corner's 125 C; CGS sets Re(Zopt) at the gate to the resistance the gate sees (PCSNIM), or stays zero when M1's Re(Zopt) already lies below it
   * - 6
     - RB1
     - the largest 100 ohm step with RB1 (CI + CGS + Cgs1) within 14 ns at the worst corner, the MIM capacitors at their corner value
   * - 7
     - CC, LD1, LD2, COUT
     - at the design corner, CC five times M3's Cgg; LD1 resonates the admittance at M2's drain (the chain from the pad through M2, and CC in series with M3's input); LD2 resonates the M4 drain and, with the series COUT, matches 50 ohm to that node's loss
   * - 8
     - spirals
     - each inductance inverted for the highest Q with 125 C metal within the area; Q printed at every corner
   * - 9
     - predictions
     - S11 and NF at 24 GHz of the input stage at every corner in both views, by the noise-correlation algebra of M1 with its network, and S11 by the lossy equations beside it; S21, S11 and NF of both stages from their ngspice run, beside their two-port algebra

The equations carry M1's input capacitance as Cgs plus Cgd times one plus the gain into M2's source, because Cgd is 37 % of Cgg at the chosen density. Even so they leave out Cgd's feedback on Re(Zin), which is why the second pass finishes on the two-port, and why the equations' S11 reads 6 to 10 dB worse than the two-port's in the run below.

A prediction fails when S11 of the input stage lies less than 3 dB under -10 dB or its NF less than 0.5 dB under 5.5 dB, at any corner in either view. The input stage is M1 with its input network, loaded by M2's source. M2, the bias and stage 2 add to its NF, so this prediction is a lower bound.

Both stages are simulated in ngspice (``benches/two_stage.spice``): M1 to M4 as the kit's devices with every bulk at VSS, the spirals as the project's model, CI, CGS, CC and COUT as ideal capacitors with the MIM plate resistance, RB1 at the corner's temperature, each gate biased at the VGS that the table gives for its stage's density, stage 2's gate fed through a noiseless 1 Mohm, and 50 ohm ports, the load noiseless and the source at 290 K. The two-port algebra of the same circuit is printed beside it. Its devices come from the table, whose bulk is on the source, so it leaves out the body effect of M2 and M4, whose sources sit at VDS1 above the bulk. The simulation reads 5.1 to 5.5 dB less S21 and 0.2 to 0.9 dB more NF than the algebra in the run below. With every bulk on its source the deck agrees with the algebra within 1 dB of S21 and 0.3 dB of NF at tt and ss_hot (``tests/test_sizing.py``), so the difference is the body effect, which the kit's model holds and the table's device does not. These runs stand in for the schematic's benches until the schematic exists, and they decide the split of the stages' current, because S21 at the slow, hot corner is what the split moves.

Results
-------

The figures below are from ``make size`` at commit ec4b005 on 2026-12-22, 81 ngspice runs (36 for the table, and for each of the five splits one gate split and eight runs of both stages).

.. list-table:: Splits of the stages' current, both stages simulated
   :header-rows: 1

   * - Stage 1
     - Stage 2
     - Currents (mA)
     - Worst S21 (dB)
     - Worst NF (dB)
   * - 0.35
     - 0.40
     - 3.18, 3.64
     - 9.3 (ss_hot)
     - 8.16 (ss_hot)
   * - 0.40
     - 0.35
     - 3.64, 3.18
     - 9.3 (ss_hot)
     - 8.01 (ss_hot)
   * - 0.45
     - 0.30
     - 4.09, 2.73
     - 9.6 (ss_hot)
     - 7.96 (ss_hot)
   * - 0.50
     - 0.25
     - 4.55, 2.27
     - 9.3 (ss_hot)
     - 8.03 (ss_hot)
   * - 0.55
     - 0.20
     - 5.00, 1.82
     - 8.7 (ss_hot)
     - 8.04 (ss_hot)

No split holds 10 dB of S21 at ss_hot, so the one of highest worst-corner S21 is kept, 0.45 and 0.30.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Reason
   * - density
     - 0.045 mA/um at tt current
     - least worst-corner NFmin, 2.51 dB at ss_hot (tt alone would take 0.072 mA/um)
   * - M1, M2
     - 15 instances each (90 um), 4.09 mA
     - M2/M1 of one keeps 100 mV of VDS1 - VDSAT1 at ss_hot
   * - M3, M4
     - 10 instances each (60 um), 2.73 mA
     - stage 2's share at the same density
   * - gate of M1
     - 15 instances of ng 3, 3.89 ohm in the model
     - nearest the drawn 0.43 ohm at 125 C; Cgg 115.9 fF
   * - C1
     - 109.9 fF kit, 153.6 fF junction, 131.7 fF design
     - two 50-finger cells
   * - CGS
     - 0 fF
     - M1's Re(Zopt) of 22.0 ohm lies below the 30.7 ohm the gate sees
   * - LS, LG
     - 97.8 pH, 428.2 pH
     - second pass; the lossy equations gave 116.2 and 342.1 pH; the first pass has no root, as C1 lies above 66.3 fF
   * - CI, RB1
     - 1.326 pF, 9.0 kohm
     - 13.87 ns at ss_hot
   * - CC, COUT
     - 431.4 fF, 32.6 fF
     - the M4 drain's loss is 876 ohm
   * - LD1, LD2
     - 278.5 pH, 500.9 pH
     - resonances at 24 GHz at ss_hot

.. list-table:: Spirals, inverted within 200 x 200 um, Q from one end with the other grounded
   :header-rows: 1

   * - Spiral
     - w, s, d (um), turns
     - Q tt
     - Q ss_hot
     - Q ff_cold
     - Q ff_hot
   * - LG
     - 5.5, 2.1, 57.79, 2
     - 13.8
     - 12.3
     - 15.3
     - 12.3
   * - LS
     - 8.5, 2.1, 46.24, 1
     - 17.1
     - 14.5
     - 19.9
     - 14.5
   * - LD1
     - 7.5, 5, 117.3, 1
     - 20.1
     - 17.1
     - 23.2
     - 17.1
   * - LD2
     - 6.5, 2.1, 67.23, 2
     - 17.1
     - 15.0
     - 19.2
     - 15.0

Q is the inversion's own figure, -Im(Y11)/Re(Y11) with the oxide and substrate branch, as on the spiral model page. LG, LS and LD2 stay below the wanted 15 at 125 C (LD2 by less than 0.05), because no geometry of their inductance reaches it within the area. The equations take the loss of the series branch alone.

.. list-table:: Predicted at 24 GHz, input stage
   :header-rows: 1

   * - Corner
     - VDS1 (V)
     - NFmin (dB)
     - S11 kit (dB)
     - S11 junction (dB)
     - NF kit (dB)
     - NF junction (dB)
   * - tt
     - 0.468
     - 1.82
     - -22.4
     - -18.6
     - 2.58
     - 2.64
   * - ss_hot
     - 0.354
     - 2.51
     - -21.8
     - -19.7
     - 3.58
     - 3.63
   * - ff_cold
     - 0.591
     - 1.42
     - -22.5
     - -17.9
     - 1.98
     - 2.03
   * - ff_hot
     - 0.650
     - 2.34
     - -24.2
     - -18.2
     - 3.39
     - 3.47

.. list-table:: Both stages simulated at 24 GHz, the two-port algebra in parentheses
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - S11 kit (dB)
     - S11 junction (dB)
     - NF kit (dB)
     - NF junction (dB)
   * - tt
     - 14.8 (20.2)
     - -33.7 (-17.0)
     - -15.6 (-12.6)
     - 5.30 (4.86)
     - 5.42 (4.97)
   * - ss_hot
     - 9.6 (14.7)
     - -35.5 (-20.2)
     - -16.5 (-15.3)
     - 7.86 (7.00)
     - 7.96 (7.08)
   * - ff_cold
     - 17.7 (23.2)
     - -27.5 (-14.5)
     - -15.0 (-10.8)
     - 3.91 (3.67)
     - 4.02 (3.77)
   * - ff_hot
     - 12.5 (17.8)
     - -35.6 (-18.0)
     - -14.9 (-12.8)
     - 6.60 (6.13)
     - 6.74 (6.26)

S21 is the same in both views within 0.1 dB. At ss_hot S21 misses 10 dB by 0.4 dB and NF misses 5.5 dB by 2.4 dB, as the design review's probes found (S14), and NF misses at ff_hot too. At tt NF holds 5.5 dB by 0.1 dB. These are rows of the specification that the schematic's benches will judge. The sizing's own stop rule looks at the input stage alone, as above, and holds.

The same run sized the input network again for the other finger counts of the diode table. Two 25-finger cells give 0.53 dB less NF of the input stage at ss_hot (3.10 dB) and a worst S11 of -19.1 dB at half the transferred HBM level (1.35 kV against 2.70 kV). The 75-finger cells leave no LS and LG that match the device to 50 ohm. The pad cells stay those of the design intent, and the trade is reported only.

Benchmark
---------

``make perf`` (``perf/differential_evolution.py``, outside CI) sizes the same input stage with scipy's differential evolution over VGS, the instance count, CGS, LS and LG, one ngspice run of M1's unit per evaluation, at the corner and view of the tool's highest predicted input-stage NF. It stops at the first evaluation that meets the tool's worst input-stage S11 and NF over all corners and views, within the tool's M1 current and with fT at or above 24 GHz. In the run of commit ec4b005 on 2026-12-22 (seed 1, population 75, 8 workers) it took 1576 ngspice runs against the tool's 81, a ratio of 19.5, and stopped at NF 3.36 dB and S11 -19.5 dB with 20 instances at 0.030 mA/um. That is 0.27 dB below the tool's NF at that one corner and view, because the solver holds one corner and trades match for noise where the tool matches its design view exactly. The tool's 81 runs include the 45 that size stage 2 and simulate both stages, which the solver does not do. The count does not depend on the worker count. Without the fT bound an earlier version of the script met the targets after 386 runs at 0.005 mA/um, where fT is 9 GHz, which is the reason for the bound.

Checks
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method
     - Agreement
   * - Zin and Zs of the equations
     - ngspice ``.sp`` of the ideal network (``benches/input_network.spice``)
     - 1e-4, where a factor of 2 on any element or a wrong sign of any term moves Zs by more than 1 %
   * - the noise fit
     - a passive two-port whose Fmin, Rn and Yopt are known by hand
     - 0.1 %
   * - the noise-correlation algebra
     - ngspice ``.noise`` of a cascade, a feedback impedance and two copies in parallel
     - 1e-5
   * - predicted S11 and NF
     - ngspice run of M1 (ten instances) with CGS, the spiral models, CI, RB1 and the pad (``benches/input_stage.spice``)
     - 0.25 % in Zs and 0.004 dB in NF with the bulk on the source as in the table; 3.3 % and 0.03 dB with the bulk at VSS as in the stage
   * - gm, per-instance scaling
     - the operating-point gm, and a run of four instances against eight
     - held to 2 % and 1e-6, 1e-4 and 1e-12 measured
   * - model gate resistance
     - the PSP formula by hand
     - 1e-6
   * - drawn gate resistance
     - a hand case, one end against both
     - exact
   * - VDS1 of the stack
     - M1 alone at that VDS1 and current needs the stack's VGS
     - 5 mV
   * - resonance of LD1 and LD2
     - ``spiral_ac`` bench in ngspice of a spiral that the same step resonates with 80 fF
     - 1 % of the capacitor's susceptance
   * - the output match
     - the drain node's admittance by hand, with LD2's model and COUT into 50 ohm
     - 1 % of the loss, 0.5 % of the node's susceptance
   * - ngspice's NFmin referred to 290 K
     - a hand case at 27 C and 125 C
     - 1e-3 dB
   * - S21, S11 and NF of both stages
     - the two-port algebra against the two-stage deck with every bulk on its source, at tt and ss_hot
     - held to 1 dB, 2 dB and 0.3 dB; the deck with the bulk at VSS reads more than 2 dB less S21 at every corner

The table's device has its bulk on its source, while in the stage the bulk stays at VSS and LS lifts M1's source. That moves the input stage's Zs by about 3 % in the check above and is not in its prediction. The junction view leaves out the drawn series resistance of the diode fingers and contacts. Stage 2's bias resistor is left out of both the algebra and the two-stage deck. The comparison of the middle-node treatments (Lm and the merged cascode), the noise split and the loop on the schematic's figures come with the schematic.
