Supply clamp
============

The cell ``clamp`` is the RC-triggered supply clamp of ``lna_a``. An rppd resistor charges the net ``timer`` from VDD through an lv PMOS capacitor, an inverter drives ``trig`` from ``timer``, and ``trig`` drives the gates of a two-high stack of wide sg13_lv_nmos devices from VDD to VSS. At rest ``timer`` sits at VDD, ``trig`` is low and the stack leaks. A fast edge on VDD leaves ``timer`` behind, so ``trig`` follows the rail and the stack conducts until the timer catches up. The cell is signed off on its own before ``lna_a`` places it.

The design is ``specs/clamp.toml``. ``plumb-guard clamp-schematic`` writes ``xschem/clamp.sch`` from it, and ``plumb-guard draw-clamp`` draws ``build/gds/clamp.gds``. The committed schematic is held equal to the one just written by a test and by a ``rebuilt`` entry of ``signoff/lna_a.toml``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - rail to be clamped, 1.08 to 1.32 V in operation
   * - VSS
     - supply
     - ground and substrate

``trig`` is labelled on Metal1 in the top cell, so testbenches probe it as ``v(xdut.trig)`` on the schematic and on the extraction alike.

.. list-table::
   :header-rows: 1

   * - Devices
     - Kind
     - Size
     - Nets
   * - R1 to R30
     - rppd in series
     - 0.5 x 20 um each, 312 kohm in all at the typical corner (the kit's rppd expression)
     - VDD to ``timer``
   * - MC
     - sg13_lv_pmos in inversion
     - 10 x 5 um
     - gate on VSS; source, drain and n-well on ``timer``
   * - MP, MN
     - inverter
     - 4 x 5 um PMOS and 2 x 2 um NMOS, L 0.5 um
     - ``timer`` to ``trig``
   * - MD1, MD2
     - sg13_lv_nmos, two-high stack
     - 301 fingers of 1 um each, L 0.13 um
     - VDD, ``middle``, VSS; gates on ``trig``

Timer and discharge device
--------------------------

The timer capacitor is a PMOS whose gate is on VSS and whose well is ``timer``, so at rest it is in inversion and its gate current flows from ``timer`` to VSS through the oxide. At ff_hot that current is 24.3 nA for the 50 um2 of gate, against 253 nA for an NMOS capacitor of the same area in inversion, so the PMOS is used. The inverter's PMOS is the only device of the trigger that is off at rest, and the lv PMOS leaks less per micrometre as it gets longer. The inverter is therefore drawn at L 0.5 um. In the study's run on the first draft of ``specs/clamp.toml``, a 40 um inverter PMOS at L 0.13 um leaked 505 nA at ff_hot, which left the discharge device 149 nA.

The lv NMOS model does the opposite. At ff, 1.32 V and 125 C a 100 um device leaks 1.34 uA at L 0.13 um and 7.71 uA at 0.35 um (the design review's probe, finding R6). The discharge device therefore stays at minimum length, and the stack is the way to trade leakage for width. ``plumb-guard clamp-study`` (``make clamp-study``) tries a single device and a two-high stack at four finger widths. It gives each candidate the most fingers for which the whole clamp, timer and inverter included, leaks within the clamp's row at ff_hot. It then takes the candidate that conducts most with the rail and ``trig`` at 3 V at ss_hot. The study fails when ``specs/clamp.toml`` names another device than the one it chooses, or when the clamp's row exceeds its share of the block's budget.

The two-high stack of 1 um fingers is chosen. In the run of the table below it conducts 0.303 A at 3 V at ss_hot within the 0.54 uA of its row, against 0.098 A for the best single device, and ``specs/clamp.toml`` holds that stack of 301 fingers. On the stacked core of commit 8fc43c5, which left the clamp 1.03 uA, the same kind of stack had 612 fingers and conducted 0.617 A. The gain of narrow fingers rests on the narrow-width behaviour of the kit's sg13_lv_nmos model, which has not been compared with silicon here.

Leakage budget
--------------

The block's ``disabled_ua`` row allows 2 uA at every corner, and the budget keeps 30 % margin on it at ff_hot (ff, 1.32 V, 125 C), where leakage is largest, so the block is sized to 1538 nA. Every entry below is one operating point of its own devices. The core's devices come from ``build/lna_a/design.json`` of ``make size`` and are held as the folded stage 1 leaves them with EN low. M1 sits under the feed's PMOS header MH, whose gate ENB is at VDD, M2 is a single off device from VDD through LD1 to VSS through Lf2, and M3 sits under M4. Without a design the study takes the plan's folded probe from ``specs/clamp_study.toml``. The bias cell and its enable switches keep their estimates, 244 nA in all, and the drawn cell draws 140.6 nA with EN low in the bias study. The table was made by ``plumb-guard clamp-study specs/clamp_study.toml --output build/clamp --workers 6``, the command of ``make clamp-study``, on the design of ``tests/cases/design_lna_a.json`` (M1 7, M2 6, M3 and M4 7 instances) on the working tree of commit 0966294 on 2026-12-22. The ``rebuilt`` check of every ``signoff run`` compares this copy with the table just built.

.. include:: clamp_leakage.rst

The folded core leaks 703 nA against 260 nA for the stacked core of commit 8fc43c5, so the entries outside the clamp take 947 nA and leave the clamp 591 nA within the margin. M1 under MH leaks 337.8 nA. In the second decks of ``tests/test_clamp_study.py`` the header of the design, 200 um at L 0.13 um, leaks 2.5 uA by itself when off, several times M1's own leakage, so the node between them rests just below VDD and M1 holds nearly the whole rail. The header is an off stack with M1 only where its own off current is no larger than M1's. A narrower header would stack, but cannot carry M1's current (40 um reads 219 ohm at 4.5 mA at ss_hot). The clamp was therefore re-sized to what the folded core leaves, and its row ``clamp_leak_ua`` was tightened from 1.03 to 0.54 uA. With the clamp of ``specs/clamp.toml`` the block leaks 1487 nA at ff_hot in the table.

The stack entries are checked against a hand calculation in ``tests/test_clamp_study.py``. The per-micrometre leakage of a 6 um two-high stack times the 36 um of the fallback's M3 must agree with the entry within 3 %, M2's entry must be five times a 6 um unit's 48.6 nA within 3 %, and M1 under MH must equal a second deck written out by hand. The kit has no model of the junction between an n-well and the substrate, so the wells of ``esd_dp`` and of the PMOS devices leak more than the table holds.

Candidates
----------

.. include:: clamp_candidates.rst

The candidates above are searched within the 540 nA of the clamp's row, which lies within the 591 nA share. The best is the two-high stack of 301 fingers, which ``specs/clamp.toml`` holds.

The conduction at 3 V is checked by a second simulation in ``tests/test_clamp_study.py``. The transient bench forced with the current that the operating point gives at 3 V must bring the rail within 3.0 to 3.6 V and ``trig`` within 2.7 to 3.3 V at ss_hot (3.37 V and 2.95 V in a run of the same calculation at commit 8fc43c5). Twice or half that current moves the rail by a volt or more.

Rows of the clamp
-----------------

The clamp carries rows of its own in ``signoff/lna_a.toml`` (``cell = "clamp"``). signoff runs them on the extraction of the cell at the four corners. Their limits are the project's allocation, and each is given here once with its reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench and figure
     - Limit
     - Reason
   * - ``clamp_leak_ua``
     - ``clamp_leak``, supply current at rest (operating point)
     - at most 0.54 uA
     - The clamp's share of the ``disabled_ua`` row at ff_hot, 2 uA over the 1.3 margin less every other leaker of the folded block. The share was 545 nA on the first folded design, and the row takes it rounded down to 10 nA. The study checks that the row stays within the share of the present design (591 nA).
   * - ``clamp_ramp_ua``
     - ``clamp_ramp``, peak supply current while VDD rises from 0 V to the corner's supply in 10 us
     - at most 10 uA
     - A clamp that does not fire draws its leakage and the charge of its own capacitance, about 1 uA. A stack that fires even partly draws milliamperes, so 10 uA tells the two apart with room. The supply current bounds the discharge current from above, because device currents cannot be probed on an extraction.
   * - ``clamp_ramp_fast_ua``
     - the same bench with a 1 us rise (power-gated use)
     - at most 10 uA, stretch
     - Printed only. The binding ramp row for power-gated use belongs to the next release (``plumb:ramp_row``).
   * - ``clamp_hold_ns``
     - ``clamp_pulse``, time from the start of the pulse until ``trig`` falls below half the rail
     - at least 110 ns
     - The pulse is 1.33 A into VDD with VSS at ground, rising in 10 ns, flat to 110 ns and falling in 10 ns. The stack must stay on for the whole flat top.
   * - ``clamp_rail_v``
     - ``clamp_pulse``, peak of VDD under the same pulse
     - at most 4 V, stretch
     - The 4 V of the block's pad rows, for the PS-mode path behind JV_T.

The testbenches are xschem schematics (``xschem/clamp_leak.sch``, ``clamp_ramp.sch`` and ``clamp_pulse.sch``) that the Makefile netlists into ``build/benches``. The pulse bench has no supply, so its rows carry a reason saying the corner's supply is not used. The hold figure ends with the pulse, because the rail and ``trig`` fall together when the current stops, so it reads 115 to 118 ns at every corner. The row therefore shows that ``trig`` stays up through the flat top. The timer's reserve is in the study's table above: at 110 ns ``trig`` is still 0.78 to 0.85 of the rail at every corner. The benches' own measurements are tested in ``tests/test_clamp_benches.py`` on stand-ins of known figures, a resistor for the clamp and a behavioural source for ``trig``: 1.2 uA through 1 Mohm, 12 uA and 0.6 V at the top of the ramp, 3.99 V from 1.33 A into 3 ohm, a hold cut at 60 and 105 ns, and a ``trig`` that never falls, which must fail the run.

Results
-------

The figures below are from the extraction of the cell in ``signoff run signoff/lna_a.toml`` on the working tree of commit 0966294 on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Corner
     - Leakage (uA)
     - Ramp, 10 us (uA)
     - Ramp, 1 us (uA)
     - Hold (ns)
     - Peak rail (V)
   * - tt
     - 0.0067
     - 0.142
     - 1.43
     - 116.6
     - 6.19
   * - ss_hot
     - 0.0185
     - 0.135
     - 1.52
     - 117.9
     - 6.72
   * - ff_cold
     - 0.0149
     - 0.166
     - 1.59
     - 115.4
     - 5.86
   * - ff_hot
     - 0.538
     - 0.695
     - 7.15
     - 116.4
     - 6.54

Every binding row of the clamp is met at every corner, the leakage at ff_hot by 2 nA. The rail reaches 5.9 to 6.7 V under 1.33 A, against 4.2 to 5.2 V with the 612 fingers of commit 8fc43c5, so the stretch row at 4 V is missed at every corner. The kit's MOS models describe no snapback and no oxide breakdown, so rail voltages above a few volts, and the 6 to 7 V that the gates of the stack see, are figures of the model only.

ESD level of the supply path
----------------------------

In PS mode the pulse enters RFIN and crosses JV_T to VDD and the clamp to VSS. In ND mode it flows from VDD through the clamp to VSS and through JV_B to the pad. With the stack of 301 fingers the rail stays within 4 V up to a pulse of 0.390 A at ss_hot, or 0.58 kV as I x 1.5 kohm, in the clamp study's run above (the 612 fingers of commit 8fc43c5 held it to 0.795 A, or 1.19 kV). The 50-finger diodes' transferred It2 is 1.80 A, or 2.70 kV (the diode table). The block's level in PS and ND mode is therefore limited by the clamp at about 0.6 kV, less than a quarter of what the diodes alone would carry, and the datasheet must state both. The folded core's leakage is what costs this level, so a header that stacks with M1 within its current, or a core that leaks less with EN low, gives it back.

Layout
------

The cell is 156.8 x 41.1 um (6440 um2 in signoff's figures). The two rows of the stack lie in one p+ guard ring on VSS between a VSS bus below and a VDD bus above, with the ``middle`` bus between the rows. Each 1 um source and drain strip holds three contacts, the most that fit its width, and a column of Via1 and Via2 up to Metal3 reaching its bus. Both rails are 4 um TopMetal1 buses over full via arrays from Metal2 up. Every gate of the stack is contacted at both ends to a Metal1 spine that carries ``trig``. The resistor segments, the capacitor and the inverter sit in a row above the VDD bus, each in its own ring. The PMOS devices are in n+ rings on VDD, the inverter NMOS and the resistors in p+ rings on VSS, and the capacitor's well on ``timer`` sits inside an n+ ring on VDD in a well of its own. signoff passes drc, lvs and pex for the cell, and its extraction holds 696 fF of wiring, in ``signoff run signoff/lna_a.toml`` on the working tree of commit 0966294 on 2026-12-22.

The current density in the rails and vias during the pulse is not computed yet.

Guard-ring check
----------------

``plumb-guard guard-rings`` (``make guard-rings``, part of ``make lna_a``) reads each drawn cell with KLayout. It finds every MOS (Activ crossed by GatPoly, PMOS inside NWell) and every diode (the kit's diode marker over Activ). A device passes only when a closed ring of the right tap surrounds its whole diffusion, and its well where the well is its own. The ring must be p+ around NMOS and n+ n-well diodes, n+ in NWell around PMOS and p+ n-well diodes, and must connect through contacts, metal and vias to a label of its supply (VSS or VDD). A ring with a gap, a ring of the wrong tap, a ring on the other supply or on no labelled net, and a ring that holds only part of a device each fail with their reason. A missing or unreadable GDS, a cell without devices and an unknown kit also fail. The planted cases are drawn at test time by ``tests/cases/guard_ring_layouts.py``. In the run of ``make guard-rings`` on the working tree of commit 0966294 on 2026-12-22 the check passes all 50 devices of ``esd_dp`` and of ``esd_dn`` and the 5 devices of ``clamp``. Resistors are not devices to this check, so the rings of the rppd segments are drawn but not checked.

Fault
-----

``clamp_trigger_vdd`` (``tests/faults/clamp_trigger_vdd.patch``) joins ``trig`` to VDD in the schematic (every ``trig`` label becomes VDD) and in the layout (a Metal2 strap from the VDD bus to the ``trig`` lane), so the extraction still matches. The fault must fail ``clamp_leak_ua``, and in ``signoff run signoff/lna_a.toml`` on the working tree of commit 0966294 on 2026-12-22 it read 0.036 to 0.105 A against 0.54 uA. The entry for the block's ``disabled_ua`` row follows when ``lna_a`` is drawn (``plumb:fault_clamp_trigger``).

Not covered
-----------

- The n-well to substrate junctions are not modelled by the kit, and the bias entries of the budget are estimates until the bias is drawn.
- No snapback, breakdown or self-heating is simulated, so every figure above a few volts is model-bound.
- The current density of the discharge path during the pulse is not computed.
