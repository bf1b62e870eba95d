Design review
=============

Before any design work, the plan of ``lna_a`` went to reviewers who had only the requirements and the plan. Each finding below has the case that failed, its severity, the fix taken or the reason for none, and the test or run that covers it. A row whose covering test belongs to a part that is not built yet says so, and the part stands in ``signoff/pending``. Findings S1 and S2 come from a second reading of the plan and the specification, in which nothing was simulated. S3 to S15 come from probes run after the diode cells were drawn, S16 to S21 from a probe of the folded stage 1 and its review, and S22 to S24 from the layout budget of the fold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Every binding row was sampled and signoff runs a sampled row at the typical corner only, so a clamp leaking about 13 uA at ff_hot would read about 0.1 uA at tt and pass.
     - serious
     - Each binding row is held at the four corners of the limits file, and a twin with the suffix ``_mc`` holds the same limit under 20 fixed-seed samples at tt.
     - ``signoff run signoff/lna_a.toml`` of 2026-12-21: the spec check lists the seven binding rows and their seven ``_mc`` twins, and its corners item passes for tt, ss_hot, ff_cold and ff_hot. The rows stay open until the benches of ``lna_a`` exist.
   * - R2
     - The kit's ``dantenna`` and ``dpantenna`` put an area-scaled rs in series with the junction, so at 24 GHz they show almost no capacitance, and a match sized for the junction is not the one that signoff simulates.
     - serious
     - C1 is the junction capacitance at bias from the kit's cj0, m and vj plus the extraction of the drawn cells. The match is sized for both inputs, and an own junction-only simulation reports beside signoff's figures.
     - The diode table (``make esd-table`` of 2026-12-21): the kit model at 1 MHz agrees with the junction formula within 2 % or the table is not written, and at 24 GHz reads 0.14 fF and 4.3 kohm for ``esd_dp`` against 18.8 fF of junction. ``tests/test_junction.py`` holds the 2 % agreement for ``esd_dp`` at 1.2 V and fails it on a doubled value and on swapped anode and cathode. The junction-only S11 and NF runs are not built yet.
   * - R3
     - With no capacitor between the M2 drain and the M3 gate, LD1 puts M3's gate at VDD, stage 2 draws about 6.6 mA and EN low cannot turn it off.
     - serious
     - A cap_cmim CC couples the stages and RB3 biases M3 from the mirror.
     - The schematic of ``lna_a`` (``plumb-guard schematic``, commit 1e8d451) couples the stages through CC (431.4 fF) and biases M3 through RB3 from BIAS3 of the bias cell, whose pull-downs take BIAS3 to VSS when EN is low. The disabled bench that would show it is not built yet (``plumb:enable``).

   * - R4
     - A reference of (VDD - V_SD - V_GS)/R follows supply, threshold and rppd, so the power row fails at ff with rppd bcs and the currents fall to about 0.63 of tt at ss_hot.
     - serious
     - A self-biased reference with start-up, gated by EN, chosen between V_GS/R and constant-gm by the spread over the four corners.
     - ``make bias-study`` at commit 1e8d451 (the ``lna_a`` page): at 1.2 V the V_GS/R reference spreads 1.37 mW and 6.40 dB of S21 over the four corners, the constant-gm reference 3.76 mW and 5.84 dB and 12.36 mW at ff_hot, so V_GS/R is taken. On the schematic the power row reads 8.02 to 9.39 mW at 1.2 V (``signoff sim`` of the same commit). The stage currents in the sizing still come from its bias factor of 1.1, not from the simulated reference.

   * - R5
     - gm at ss_hot falls to 0.58 to 0.65 of tt, and with TopMetal2 at 125 C the two-stage S21 is 5.7 to 9.6 dB while the tool checked tt only.
     - serious
     - The fixed reference, and the tool's check and loop at four corners with 125 C metal at ss_hot.
     - The sizing sizes the input network at ss_hot with 125 C metal, predicts S11 and NF at the four corners, and simulates both stages at the four corners to choose the split of the stages' current by the worst-corner S21. In ``make size`` of commit ec4b005 (2026-12-22) S21 is 9.6 dB and NF 7.96 dB at ss_hot with every bulk at VSS, against 14.7 dB and 7.08 dB by the two-port algebra of devices whose bulk is on their source. The loop on the schematic's figures is not built yet (``lna_a:spec:*``).
   * - R6
     - The disabled budget gave all 2 uA to the clamp, while the core, inverter, switches and timer leak 2.0 to 2.2 uA at ff_hot.
     - serious
     - EN low also opens the cascode gate feeds, every leaker is tabulated at ff_hot with 30 % margin, and the clamp is sized from what remains.
     - The leakage table of ``make clamp-study`` at commit 8fc43c5 (the clamp page): 504.9 nA outside the clamp at ff_hot, leaving the clamp 1034 nA of the 1538 nA that the margin allows, and the clamp's own row ``clamp_leak_ua`` (1.03 uA, met at every corner on the extraction, 1.026 uA at ff_hot). The bias entries are estimates until the bias is drawn, and the block's ``disabled_ua`` row waits for ``lna_a`` (``lna_a:spec:*``).
   * - R7
     - Cancelling Im(Zs) with Re(Zin) = 50 ohm leaves Re(Zs) = (R^2 + X^2)/R, 91 ohm at C1 = 66 fF, and the larger root gives hundreds of ohms.
     - serious
     - The smaller root is taken, and a second pass solves LS and LG together for Zs = 50 ohm with the losses included. The guard is a predicted S11, not a root.
     - ``tests/test_equations.py``: C1 just below and just above 66.3 fF, the smaller root (60.35 ohm at 50 fF), the second pass's closed form and Zs = 50 ohm with losses, and the equations against an ngspice ``.sp`` of the ideal network within 1e-4. ``tests/test_sizing.py``: a prediction just inside and just past the 3 dB allowance. In ``make size`` of commit ec4b005 (2026-12-22) the first pass has no root at C1 = 131.7 fF, the second pass matches 50 ohm, and S11 is -17.9 to -24.2 dB at four corners in both views.
   * - R8
     - A layout-only LS short turns ``spec:s11_db`` into an error, because signoff simulates an own extraction only when it matches the schematic.
     - serious
     - Faults aimed at a spec row are planted in schematic and layout, the LVS short is drawn outside the IND marker, and an own command fault stands in for the layout-only S11 case.
     - not built yet
   * - R9
     - ``m1_half_width`` can pass every row when CGS is large against Cgs1.
     - serious
     - The tool predicts each fault's catch at four corners, one item an entry, with the Zs = 50 ohm target of R7.
     - not built yet
   * - R10
     - The CI budget did not close on 2 cores.
     - serious
     - Each CI step is timed on 2 cores and kept, fault copies rebuild only what their patch touches, and decks are kept short.
     - ``.ci/run`` prints the time of each step; the figures are in the CI time page.
   * - M1
     - The kit's xschem ``inductor`` symbol writes ``m=1`` on the call of the own ``inductor`` subcircuit.
     - minor
     - An own symbol without ``m``, ``xschem/spiral.sym``, whose ``lvs_format`` writes the L line that the kit's LVS reader takes.
     - ``tests/test_spiral_cell.py`` netlists the spiral test cell through the symbol and finds no ``m=`` on the spiral's call (2026-12-21).
   * - M2
     - The kit's LVS deck compares w, s and d of a spiral but never nr_r.
     - minor
     - An own check of each extracted spiral's w, s and d within 0.5 % and its nr_r exactly, against the parameters asked for. The runs here found the failing case does not hold as written: KLayout compares every primary device parameter, so the deck fails a wrong nr_r too, with the 5 % bar on w, s and d alone. The own check stands for its tighter bar and its message.
     - ``make spiral-lvs`` on the cell ``spiral_test``, and the fault ``spiral_turns_wrong``, caught by that command in ``signoff run signoff/lna_a.toml`` of 2026-12-21. The comparison with ``design.json`` waits for the sizing tool.
   * - M3
     - The KLayout LVS netlist writes diodes as D lines and the inductor by device id, which ngspice cannot run.
     - minor
     - The merge writes X calls with the kit's parameters, and a test runs the merged netlist.
     - not built yet
   * - M4
     - ``.noise`` with the source resistor at the circuit temperature reads F - 1 low by 290/398 at 125 C.
     - minor
     - The source resistor is held at 290 K at every corner.
     - The source resistor is held at 290 K by ``dtemp``, because ngspice 45 reads an instance ``temp`` in its noise as an offset from tnom (``temp=16.85`` gives 317 K). Every sweep run carries a lone source resistor that must read a noise factor of one within 1e-5, and ``tests/test_noise.py`` guards the bench (2026-12-22).
   * - M5
     - The spiral model had no metal temperature coefficient and a skin term fixed at 24 GHz.
     - minor
     - TopMetal2's 3800 ppm/K and TopMetal1's 3700 ppm/K on every resistor of a seven-shell ladder in ``models/spiral.spice``, whose resistance follows frequency.
     - ``tests/test_spiral.py`` of 2026-12-21: DC resistance +37.2 % at 125 C; the ladder within 3 % of the exact round-wire solution from 1 to 50 GHz at -40, 27 and 125 C; Python and ngspice within 1 % at 1, 24 and 50 GHz at 27 and 125 C.
   * - M6
     - The one-face and whole-perimeter skin formulas give R_ac/R_dc of 5.1 and 2.0 at 24 GHz, LD's Q 10.7 or 27.4.
     - minor
     - Neither formula is used. The strip is an equivalent round wire with a proximity term, and its resistance is compared with a filament solve of the spiral's TopMetal2 cross-section.
     - The spiral table of 2026-12-21 (``make spiral-table``): the model within 10 % of the filament solve at 24 GHz for nine geometries (-9.6 to +6.6 %), where the one-face and whole-perimeter formulas miss the single 10 um turn by +86 % and -29 %.
   * - M7
     - Nothing bounded RB1 against CI, and 10 kohm with 2 pF is 120 ns even at tt.
     - minor
     - RB1 (CI + CGS + Cgs1) below about 14 ns at ss_hot, as a sizing step.
     - Step 6 of the sizing: RB1 of 9.0 kohm gives 13.87 ns at ss_hot with the MIM capacitors at their wcs value (``make size`` of commit ec4b005 (2026-12-22)); ``tests/test_sizing.py`` holds the time constant within 14 ns in the whole order on the committed tables.
   * - M8
     - The clamp that the leakage row allows conducts 0.15 to 0.3 A, so It2 x 1.5 kohm overstates the PS and ND modes.
     - minor
     - The datasheet states the clamp-limited level beside the diodes' estimate.
     - The clamp page states the clamp-limited level beside the diodes' estimate: the rail stays within 4 V up to 0.795 A at ss_hot (1.19 kV), against 1.80 A (2.70 kV) transferred for the 50-finger diodes (``make clamp-study`` at commit 8fc43c5). The datasheet itself is not written yet (``plumb:views``).
   * - M9
     - NF at ss_hot is about 4.6 to 4.9 dB even with the fixed reference.
     - minor
     - The 4 dB stretch row is expected unmet at ss_hot.
     - On the schematic at commit 1e8d451 NF reads 8.48 dB at ss_hot and 4.24 dB at ff_cold (the ``lna_a`` page), so the 4 dB stretch row is missed at every corner. The schematic's pad lacks the drawn wiring, so these are not the extracted figures.

   * - M10
     - The finger combs of the diode cells add metal at the pad that the kit model does not hold.
     - minor
     - C1 includes the extraction of the drawn cells. The finger strips run on Metal1 only, and every metal is stacked on the buses.
     - The diode table of 2026-12-21: 54.8 fF at RFIN for each 50-finger cell (144.1 fF with strips on every metal up to Metal5), from ``signoff extract``. This is about twice the estimate of 10 to 30 fF. The sizing takes it into both views of C1, 109.9 fF with the kit models and 153.6 fF as junction and wiring (``make size`` of commit ec4b005 (2026-12-22)).
   * - S1
     - With kit diodes, an extracted input at 1 + j0.62 reads S11 = -10.6 dB and passes. The real junctions add about 7.5 mS (j0.38), which gives 1 + j1.0 and -7.0 dB, and no gate sees it because the junction-only check runs before layout. The case holds for the plan: the diode table shows that each 50-finger diode keeps 0.14 fF of its 18.8 to 25.2 fF at 24 GHz in the kit model, so about 44 fF is missing from an extracted netlist.
     - serious
     - The junction-only runs on the extracted netlist gate CI, holding S11, NF, S21 and mu to the specification's limits at all four corners.
     - not built yet; the rule stands in the pending row ``plumb:junction_runs``
   * - S2
     - The enable row can pass when the reference stays in its zero-current state (the final current is leakage) or settles slowly after a fast 90 %, because settle_ns is measured against the last value of a short window.
     - serious
     - The final current comes from a separate EN-high operating point that is checked to be the working state, and the transient must enter and stay within 2 % of it.
     - not built yet; the rule stands in the pending row ``plumb:enable``
   * - S3
     - With the kit's default ``rfmode = 0`` the lv NMOS has no gate resistance, and under ``rfmode = 1`` the model's 40 ohm offset is counted per instance, so NF and S11 depend on how the device is split into instances.
     - serious
     - The gate resistance of M1 and M3 is computed from the drawn gate and the instance split is chosen to match it; both figures are stated.
     - ``plumbguard/gate.py``: the drawn gate of M1's 45 fingers reads 0.43 ohm at 125 C, and the split nearest it is 15 instances of ng 3 at 3.89 ohm in the model, with Cgg 115.9 fF (``make size`` of commit ec4b005 (2026-12-22)). ``tests/test_gate.py`` holds the model's rg to the PSP formula within 1e-6 and the drawn formula to a hand case. NF under ``rfmode = 0`` is not quoted, since that mode has no induced gate noise.
   * - S4
     - At ss_hot the cascode leaves M1 about 0.24 V of VDS at 3.45 mA, so NFmin rises about 1.5 dB and a single stage gives 8 dB.
     - serious
     - VDS1 - VDSAT1 at ss_hot is a sizing step, M2's width is traded against its capacitance, and the density is picked from the worst corner.
     - Step 2 of the sizing reads VDS1 and VDSAT1 at every corner from the stack sweep and bounds the density by them, for M2 of one to 2.5 times M1. ``tests/test_sizing.py`` holds the bound with a density just inside and just outside. In ``make size`` of commit ec4b005 (2026-12-22) the headroom is 100 mV at ss_hot with M2 = M1, and the density comes from the worst corner (0.045 mA/um, where tt alone would take 0.072 mA/um).
   * - S5
     - The drawn diode cells put 110 fF at the pad with the kit models and 154 fF in silicon.
     - serious
     - The sizing takes both views and chooses the finger count by NF at ss_hot against the HBM level.
     - Both views are sized for and predicted. The finger count stays the design intent's, and the trade is reported: in ``make size`` of commit ec4b005 (2026-12-22) two 25-finger cells give 0.53 dB less NF at ss_hot (3.10 against 3.63 dB) for half the transferred HBM level, and 75-finger cells leave no match.
   * - S6
     - Within a 1 uA leakage share a two-high clamp holds the rail at 4 V to about 0.43 A at ss_hot, far from 1.33 A.
     - minor
     - Finger width and stack are swept, and the datasheet states the clamp-limited level beside the diodes' estimate; the 4 V pad rows are expected unmet.
     - The candidates table of ``make clamp-study`` on the working tree of commit 0966294 on 2026-12-22: on the folded core the two-high stack of 301 x 1 um fingers conducts 0.303 A at 3 V at ss_hot within 0.54 uA, against 0.098 A for the best single device, holds the rail at 4 V to 0.390 A (0.58 kV), and the stretch row ``clamp_rail_v`` reads 5.9 to 6.7 V under 1.33 A on the extraction. The block's own pulse bench (``xschem/tlp.sch``, ESD page) does not finish at 1.33 A on the kit's diode models, and ``plumb-guard tlp-level`` finds the ND level below 5.2 mA on them, set by JV_B's forward resistance on its card rather than by the clamp. The narrow-finger gain rests on the kit model.
   * - S7
     - A two-stage cascode found by a worst-corner search reaches NF 7.0 dB and S21 9.35 dB at ss_hot.
     - serious
     - Lm is compared with a merged cascode, spirals are inverted for the highest Q, stage 2 stays a cascode, and the noise split is printed.
     - The inversion for the highest Q with 125 C metal is built (spiral model page), and stage 2 stays a cascode. ``make middle-node`` (the ``lna_a`` page) compares the plain cascode, an interstage Lm of 283.5 pH and a merged cascode on the sized design, and prints the noise split at ss_hot: NF there is 7.86, 6.78 and 7.15 dB, and M2's share of F - 1 falls from 42.5 % to 30.6 % with Lm. The options are not yet re-sized from step 2 (S9), and the sizing does not choose between them yet.

   * - S8
     - A merged cascode extracts as one stack an island, which a schematic with one M1 and one M2 cannot match.
     - serious
     - The merged option is netlisted as repeated unit stacks with all four areas given.
     - ``make middle-node`` netlists the merged option as 15 unit stacks on private middle nets with as, ad, ps and pd from the rules (0.34, 0.38 and 0.18 um diffusions, the first two checked against the kit's z1 and z2). It is simulated, not drawn, so LVS of it waits for the layout.

   * - S9
     - Step 2 fixed M2's width before step 6 chose the middle-node option, and the loop went back to step 4 only.
     - serious
     - Each option is sized from step 2 onward and the loop restarts at step 2.
     - Superseded by the folded stage 1 (S16), which the sizing sizes from the density on. The stacked options stay in ``make middle-node`` on the stacked design that the sizing still writes beside the fold, and they are not re-sized.

   * - S10
     - ``out_of_reach`` belongs to a whole row, so an unmet NF at ss_hot leaves the other corners ungated.
     - serious
     - An own row with the same limit holds each binding row at the corners that meet it; a fault's row is one that the clean design meets.
     - Not needed while no row is called out of reach: in ``make check`` on the working tree of commit 0966294 on 2026-12-22 every binding row holds at the four corners in both views (``lna_a`` page). ``signoff/pending`` lists each row of ``lna_a`` by item, so a row met on the schematic fails CI when it is missed. The prediction of ``m1_half_width`` names ``spec:s11_db``, which the clean design meets in the check; the fault is planted with the layout (``plumb:fault_m1_half_width``).
   * - S11
     - TopMetal2 at 125 C lowers a spiral's Q of 20 to 14.6 to 17.1.
     - serious
     - Spirals are inverted for Q with 125 C metal, and each spiral's Q is stated at every corner.
     - ``plumb-guard spiral-invert`` takes the highest Q at 125 C and prints Q at -40, 27 and 125 C; the runs of 2026-12-21 give 15.2 at 125 C for 500 pH in a 200 um square (spiral model page). The sizing prints every spiral's Q at every corner and names those below the wanted 15 at 125 C: LG 12.3, LS 14.5, LD1 17.1 and LD2 15.0 at ss_hot (``make size`` of commit ec4b005 (2026-12-22)).
   * - S12
     - ngspice's NFmin of ``.sp ... donoise`` reads below 0 dB.
     - serious
     - The noise parameters are fitted from NF at four or more source admittances.
     - ``plumbguard/noise.py`` fits Fmin, Rn and Yopt from NF at seven source admittances. ``tests/test_noise.py`` recovers a passive two-port's hand values within 0.1 % and fails on three points, a singular set and garbled output. The runs here found that at 24 GHz under ``rfmode = 1`` ngspice's NFmin refers the added noise to the circuit temperature, and referred to 290 K it agrees with the fit within 1.4e-6, held to 1e-4 by ``tests/test_operating.py``, so the printout gives it beside the fit. The finding's cases under ``rfmode = 0`` and at 1 GHz were not rerun.
   * - S13
     - Under ``rfmode = 0`` there is no induced gate noise, and the instance split moves NFmin and Cgg.
     - serious
     - RF devices run under ``rfmode = 1`` with ng of 3 or more, and the split is printed.
     - The sweep runs every device under ``rfmode = 1`` with ng of 3 or more (``operating.py`` refuses fewer), and the split nearest the drawn gate is printed with its Cgg (``make size`` of commit ec4b005 (2026-12-22)). The ``pre_layout`` switch stays at the kit's 1 until the extraction merge exists (``plumb:extraction``).
   * - S14
     - The best worst-corner search held NF 6.6 dB and S21 9.1 dB at ss_hot, with VDS1 at VDSAT1.
     - serious
     - None within the specification's conditions; the rows at ss_hot are expected unmet after three recorded attempts, with own per-corner rows for the rest.
     - The sizing's simulation of both stages, with M2/M1 of one and no Lm or merged cascode yet, gives S21 9.6 dB and NF 7.96 dB at ss_hot and S21 12.5 dB and NF 6.74 dB at ff_hot (``make size`` of commit ec4b005 (2026-12-22)). The attempt records and the own per-corner rows are not built yet (``lna_a:spec:*``).
   * - S15
     - Magic cannot extract the inductor and klayout-pex writes no netlist for it, so signoff refuses an extraction without the spiral body's capacitance.
     - serious
     - The extraction merge writes the ``inductor`` device with explicit capacitors for the leads and the body from kpex, and the model takes a parameter that leaves out its own oxide and substrate branch.
     - The parameter is built: ``branch=0`` in ``models/spiral.spice``, which agrees with the Python model in ``tests/test_spiral.py`` (run of 2026-12-21). The merge is not built yet (``plumb:extraction``).
   * - S16
     - In the stacked cascode M1 has 98 mV above VDSAT at ss_hot, and M2 and stage 2 carry about 70 % of F - 1.
     - serious
     - The sizing sizes a folded stage 1 (Lf1 and a damped feed, CF, Lf2) from the density on, and keeps the stacked cascode, Lm and the merged cascode as rows of the middle-node study.
     - ``make size`` (``plumbguard/fold.py``, sizing page) and ``make check`` on the folded schematic on the working tree of commit 0966294 on 2026-12-22 (``lna_a`` page). Every binding row holds at the four corners in both views, NF at ss_hot at 5.25 dB in the kit view and 5.35 dB in the junction view.
   * - S17
     - With EN low M1 and M2 are single off devices across the rail.
     - serious
     - An EN-gated PMOS header MH (200 um) sits in M1's feed, the leakage table counts the fold as drawn, and the clamp is re-sized from what the fold leaves.
     - The clamp study (clamp page) finds that MH, leaking 2.5 uA by itself when off, holds the node above M1 near VDD, so M1 still leaks as a single device. A narrower header stacks but cannot carry M1's current (40 um reads 219 ohm at 4.5 mA at ss_hot). The clamp was therefore re-sized to the study's choice, a two-high stack of 301 fingers within a ``clamp_leak_ua`` row tightened to 0.54 uA, and ``disabled_ua`` holds at ff_hot, 1.384 uA in ``make check`` on the working tree of commit 0966294 on 2026-12-22 (``lna_a`` page).
   * - S18
     - Behind the DC blocks mu reads 1/\|S22\|, so mu at 1 is no margin, and loops behind CI and COUT are not seen by the ports.
     - serious
     - The feed is the least candidate whose low corner holds mu at least 1 from 1 to 50 GHz in both views at every corner with 5 fF from M1's drain to its gate; the check repeats that case in its own decks, and a kick bench strikes drain1, source2, gate2 and feed.
     - The sizing's step 4 and the check's robustness and kick tables of ``make check`` on the working tree of commit 0966294 on 2026-12-22 (``lna_a`` page). ``tests/test_kick.py`` holds the decay rule on a Q of 2 tank (passes), a Q of 200 tank and a cancelled tank (fail) and an RC (no ringing). The feed's least candidate, 4 ohm, already holds, so mu stays a weak test of margin, as the finding says.
   * - S19
     - The NF margin at ss_hot is a few tenths of a dB and was measured with M1 above its mirror ratio.
     - serious
     - The margin is held against the junction view, and the sizing names each row that clears its limit by less than the allowance.
     - The sizing's printout and ``design.json`` list the margins, and the check prints both views. In ``make check`` on the working tree of commit 0966294 on 2026-12-22 NF at ss_hot clears its limit by 0.15 dB in the junction view, less than the allowance, and the ``lna_a`` page says so.
   * - S20
     - RB2 of 9 kohm with 2 pF puts M2's gate past the enable allocation.
     - serious
     - RB2 is 2 kohm with 2 pF (4 ns).
     - ``enable_ns`` at the four corners in ``make check`` on the working tree of commit 0966294 on 2026-12-22, 94.1 ns at worst, and in ``signoff run`` on the schematic (``lna_a`` page).
   * - S21
     - The replicas cannot reach the fold's drain voltages, which leaves M1 and M2 off their ratio.
     - serious
     - The replica's drain is held near VDD less the mirror's saturation voltage by a keeper, and the bias study prints each stage's current against its ratio at every corner and the power at ff_cold.
     - ``make bias-study`` on the working tree of commit 0966294 on 2026-12-22 (bias page): every ratio within 0.8 to 1.2 (0.831 to 1.114) and the power row held at ff_cold (11.51 mW).
   * - S22
     - A compact layout of the fold loses the NF margin unless it keeps to a budget of gate resistance and node capacitance.
     - serious
     - The layout keeps the budget of the plan, and the sizing loops on the extraction of its own layout.
     - not built yet: ``lna_a`` is not drawn (``plumb:extraction``, ``plumb:guard_ring_check``)
   * - S23
     - The diode cells put about 110 fF of wiring at the pad, which costs tenths of a dB of NF.
     - serious
     - The cells are redrawn for the least wiring that keeps the ESD path, and the sizing chooses the finger count by NF among cells of at least 2 kV.
     - not built yet (the issue of the diode cells' wiring)
   * - S24
     - Six spirals couple, and no extractor sees it.
     - serious
     - Spirals of different stages keep 50 um apart, and the check runs the drawn top with the computed mutual inductances.
     - not built yet: the top of ``lna_a`` is not drawn
