lna_a
=====

``lna_a`` is the 24 GHz two-stage LNA of variant A. RFIN carries JV_T (``esd_dp``, RFIN to VDD) and JV_B (``esd_dn``, VSS to RFIN) and is DC blocked by CI. LG brings the signal to M1, an inductively degenerated common source under the cascode M2 with LD1 at its drain. CC couples it into stage 2, the cascode M3 and M4 with LD2, and COUT blocks the output. The cell ``bias`` feeds the gates of M1 and M3 through RB1 and RB3 and the cascode gates through CASC1 and CASC2, which are bypassed to VSS. The clamp (``clamp``, described on its own page) and a supply bypass sit across VDD and VSS.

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
     - 1.2 V CMOS enable, high turns the bias on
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

The values come from ``make size`` at commit ec4b005 (the sizing page gives the order and its printout). The writer rounds every drawn size to the kit's 5 nm grid. A cap_cmim is a square whose plate (1.5 fF/um2) and edge (0.04 fF/um) make the sized value at the typical corner, and an rppd is a straight 0.5 um strip at 260 ohm a square with 140 ohm of ends.

.. list-table::
   :header-rows: 1

   * - Device
     - Drawn as
     - Value
   * - M1, M2
     - 15 repeated instances each of sg13_lv_nmos, 3 fingers of 2 um, L 0.13 um, ``rfmode = 1``
     - 90 um, 4.09 mA
   * - M3, M4
     - 10 repeated instances each of the same unit
     - 60 um, 2.73 mA
   * - CI
     - cap_cmim, 29.68 um square
     - 1.326 pF
   * - CGS
     - not drawn
     - 0 (M1's Re(Zopt) already lies below the source that the gate sees)
   * - LG, LS
     - spiral, w 5.5 um, s 2.1 um, d 57.79 um, 2 turns; w 8.5 um, s 2.1 um, d 46.24 um, 1 turn
     - 428.2 pH, 97.8 pH
   * - RB1, RB3
     - rppd, 0.5 x 17.245 um each
     - 9.0 kohm
   * - CC
     - cap_cmim, 16.905 um square
     - 431.4 fF
   * - LD1, LD2
     - spiral, w 7.5 um, s 5 um, d 117.3 um, 1 turn; w 6.5 um, s 2.1 um, d 67.23 um, 2 turns
     - 278.5 pH, 500.9 pH
   * - COUT
     - cap_cmim, 4.61 um square
     - 32.6 fF
   * - CB1, CB2, CSUP
     - cap_cmim, 36.46 um square each for the cascode gates, 51.585 um square across the supply
     - 2 pF, 2 pF, 4 pF

The kit's xschem symbol of sg13_lv_nmos has no ``rfmode``, so the writer puts ``rfmode=1`` after the model name, where the symbol's format places ``@model``. The split into instances of three fingers follows the gate resistance of the drawn gate, as the sizing page describes (0.43 ohm drawn against 3.89 ohm in the model for M1's 15 instances). RB3 takes RB1's value, because the sizing does not size it.

Bias
----

The bias cell holds a self-biased reference on rppd with a start-up device, the mirror and the enable switches. A PMOS header switches the reference's supply, a PMOS switch and a 1.7 kohm rppd feed each cascode gate from VDD, and pull-downs hold every node at VSS while EN is low. The mirror diode MBD is one unit of M1 under a cascode unit whose gate is on CASC1, so that its drain follows M1's. BIAS3 is taken from BIAS1 through 1.2 kohm. ``plumb-guard bias-study`` (``make bias-study``) simulates both references of the plan, a V_GS/R reference and a constant-gm reference, with the same start-up, mirror and switches, on the two stages of the sizing at the four corners, at 1.2 V and at each corner's own supply. The table was made by ``make bias-study`` on the design of ec4b005 at commit 1e8d451 on 2026-12-22, and the ``rebuilt`` check of every ``signoff run`` compares this copy with the table just built.

.. include:: bias_table.rst

The study takes the reference with the smaller sum of the relative spreads of power and of the magnitude of S21 over the four corners at 1.2 V. At 1.2 V the V_GS/R reference spreads 1.37 mW and 6.40 dB, and the constant-gm reference 3.76 mW and 5.84 dB, so the V_GS/R reference is taken (1.259 against 1.396). The constant-gm reference would draw 12.36 mW at ff_hot and 1.2 V, past the 12 mW power row, and it draws its most at ff_hot rather than at ss_hot. The V_GS/R reference leaves S21 at 9.46 dB at ss_hot and 9.52 dB at ff_hot at 1.2 V, below the 10 dB row, where the constant-gm reference holds 10.11 dB at ss_hot.

Both references reach their working state, every stage current within 2 % of the operating point, within 0.98 us of VDD rising from 0 V in 1 us with every node at 0 V, at every corner. With EN low the cell draws 75.8 nA at ff_hot. This is less than the 244 nA that the clamp's leakage budget estimated for the bias, which left the clamp's allocation on the safe side.

Testbenches
-----------

The benches are xschem testbenches that the Makefile netlists into ``build/benches``, and signoff runs them at the four corners (``[[bench]]`` entries ``sparam``, ``noise`` and ``bias``).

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
     - an operating point with EN high, which must be the working state (3.4 to 13.6 mA, both cascode gates above 0.9 VDD), then a transient from EN low with EN rising at 10 ns, 300 ns long
     - ``settle_ns``, from EN's 50 % point to the last entry of the supply current into 2 % of the operating point's current, which it must keep to the end
   * - ``disabled`` (``xschem/disabled.sch``)
     - operating point, EN at 0 V, 50 ohm at both ports
     - ``idd_ua``

The measurements are tested in ``tests/test_lna_benches.py`` on stand-ins of known figures. A matched 6 dB pad reads S21 -5.99936 dB, S11 -85.69 dB and mu 3.979456 as computed by hand, and its NF reads 6.11171, 7.06888 and 5.30994 dB at 27, 125 and -40 C (F = 1 + (L - 1) T / 290). The same pad with its source left at the circuit temperature reads 6.14876 and 7.37585 dB, which the test refuses. A stage whose least mu of 1/3 lies at 10 or 40 GHz checks the minimum over the grid, and 144 ohm across the supply reads 10.0 mW at 1.2 V. A grid without 24 GHz, an open through path and a negative noise resistor each void the run. ``tests/test_lna_enable.py`` holds the enable bench to tau ln 50 for a supply current that follows EN through one pole (39.11 ns against 39.12 ns by hand for 10 ns, and 100.14 against 100.15 ns just past the row), takes the last entry of a ringing current, takes the final value from the operating point rather than from the transient's end, and fails a current that never settles, one that leaves the band, and an operating point that is not the working state. The enable bench measures the whole supply current, bias cell included, because device currents cannot be probed on an extraction.

Results on the schematic
------------------------

signoff runs the binding rows on the schematic while ``lna_a`` has no layout. The figures below are from ``signoff sim`` of each bench on the schematic at commit 1e8d451 (the same files, simulated before the commit, 2026-12-22), and for the enable and disabled benches on the schematic at commit be3d367. Every row of ``lna_a`` stays under ``lna_a:spec:*`` in ``signoff/pending``.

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
     - 13.00
     - -8.18
     - -10.99
     - 1.000
     - 5.71
     - 8.76
     - 70.9
     - 0.0095
   * - ss_hot
     - 7.80
     - -8.26
     - -12.61
     - 1.000
     - 8.48
     - 8.02
     - 62.5
     - 0.0496
   * - ff_cold
     - 15.65
     - -8.09
     - -8.76
     - 1.000
     - 4.24
     - 9.39
     - 59.9
     - 0.0190
   * - ff_hot
     - 9.50
     - -8.55
     - -7.46
     - 1.000
     - 7.44
     - 8.12
     - 56.3
     - 1.365

The enable and disabled rows are met at every corner, 70.9 ns and 1.365 uA at worst. The disabled figure at ff_hot is the clamp's 1.026 uA, the core's off stacks and the bias cell's 75.8 nA. S11 misses at every corner by the same 2 dB, because the schematic of each diode cell holds only its diodes. At 24 GHz the kit's diode models show about 0.3 fF between them, while the input network was sized for 131.7 fF at the pad, the drawn wiring of both cells included (the sizing's design view). The schematic therefore shows a pad that the layout will not have, and S11, S21 and NF on it are not the figures that the extraction will give. The tool's own check on the schematic with the extracted diode cells, in the kit-model and the junction-only views, is not built yet, and neither is its loop through the sizing. The three attempts that a row needs before it may be called out of reach have not started.

The least mu reads 1.000 at every corner (1.000005 at ff_cold). It is taken at the low end of the grid, where the blocked input reflects almost all of the power.

The tool's check
----------------

``plumb-guard check`` (``make check``, part of ``make lna_a``) runs the benches of the binding rows (sparam, noise, bias, enable and disabled) on the schematic netlist of ``lna_a`` at the four corners, with the corner's MOS, resistor, capacitor and diode libraries and the spiral model, whose metal follows the corner's temperature (125 C at ss_hot). In both of its views the diode cells are their extractions from ``signoff extract``, so the pad carries the drawn wiring (54.7 fF for ``esd_dp`` and 54.8 fF for ``esd_dn``). The kit view keeps the extracted cells as drawn, with the kit's diode models, as signoff will see them after extraction. The junction-only view replaces each cell's diodes by its junction at the corner's reverse bias (the kit's cj0, m and vj over the drawn area and perimeter) in series with its contacts, 17 ohm each (SG13G2 Process Specification, section 2.14), those on the fingers and those on the ties each in parallel. A test runs that view through the diode bench and reads the junction and the wiring at both 1 MHz and 24 GHz within 1 %, where the kit's models read almost nothing at 24 GHz. The table below is from ``make check`` at commit be3d367 (60 ngspice runs, the prediction of ``m1_half_width`` included), and the ``rebuilt`` check of every ``signoff run`` compares this copy with the table just run.

.. include:: lna_a_check.rst

With the drawn wiring at the pad, S11 holds at every corner in both views, -14.07 dB at worst (ff_cold, junction view). Power, mu, the enable time and the disabled current hold too. S21 misses at ss_hot by 1.5 dB in both views, and NF misses at ss_hot (8.08 and 8.19 dB) and ff_hot (7.11 and 7.24 dB), and at tt in the junction view (5.52 dB). These are the rows to work on. The check does not yet go back round the sizing, and no attempt on the missed rows has been made, so none of them is called out of reach.

Stage 1's middle node and the noise split
-----------------------------------------

The missed rows are NF at ss_hot and ff_hot and S21 at ss_hot. ``plumb-guard middle-node`` (``make middle-node``) takes the sized design as it is and changes only stage 1's middle node, in the sizing's kit view of the pad: the plain cascode as sized, an interstage spiral Lm that resonates the middle node at 24 GHz, and a merged cascode of unit stacks whose shared diffusions carry the areas and perimeters of the kit's rules. It also prints M1's headroom at ss_hot against M2's width and the split of F - 1 at ss_hot. These two options are the first two attempts on the NF and S21 rows. They are not re-sized from the density on, as finding S9 asks, so LD1, the input match and the bias stay as sized. The table was made by ``make middle-node`` on the design of ec4b005 at commit be3d367, and the ``rebuilt`` check of every ``signoff run`` compares this copy with the table just run.

.. include:: middle_node.rst

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - NF at tt, ss_hot, ff_cold, ff_hot (dB)
     - S21 at the same corners (dB)
     - Worst S11 (dB)
   * - none
     - plain cascode as sized
     - 5.30, 7.86, 3.91, 6.60
     - 14.84, 9.60, 17.71, 12.51
     - -27.5
   * - 1
     - interstage Lm of 283.5 pH (w 9 um, s 5 um, d 121.49 um, one turn)
     - 4.51, 6.78, 3.31, 5.70
     - 16.21, 10.99, 19.07, 14.00
     - -11.2
   * - 2
     - merged cascode of unit stacks, W2 = W1
     - 4.85, 7.15, 3.61, 6.12
     - 15.45, 10.40, 18.19, 13.13
     - -24.8

Lm takes the most off the noise (1.08 dB at ss_hot) and holds S21 at every corner, at the cost of S11, which comes within 1.2 dB of the row at ff_cold. M2's share of F - 1 at ss_hot falls from 42.5 % to 30.6 % with Lm, and M4's 14 % and stage 2's gate resistances stay. Neither attempt holds NF at ss_hot or ff_hot. The third attempt is the Lm design re-sized from the density on, with its input match redone for the changed M1 drain, which the sizing does not do yet. Until it has been made, the NF row is not called out of reach.

Not covered yet
---------------

- The check's loop through the sizing with the simulated Zs, and the three recorded attempts on each missed row. The prediction of ``m1_half_width`` names ``spec:s11_db`` (the paragraph under the check's table), and the fault itself is planted with the layout.
- The comparison of an interstage spiral Lm with a merged cascode at stage 1's middle node, and the noise split at ss_hot.
