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

The benches are xschem testbenches that the Makefile netlists into ``build/benches``, and signoff runs them at the four corners (``[[bench]]`` entries ``sparam``, ``noise``, ``bias``, ``enable`` and ``disabled``).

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

The measurements are tested in ``tests/test_lna_benches.py`` on stand-ins of known figures. A matched 6 dB pad reads S21 -5.99936 dB, S11 -85.69 dB and mu 3.979456 as computed by hand, and its NF reads 6.11171, 7.06888 and 5.30994 dB at 27, 125 and -40 C (F = 1 + (L - 1) T / 290). The same pad with its source left at the circuit temperature reads 6.14876 and 7.37585 dB, which the test refuses. A stage whose least mu of 1/3 lies at 10 or 40 GHz checks the minimum over the grid, and 144 ohm across the supply reads 10.0 mW at 1.2 V. A grid without 24 GHz, an open through path and a negative noise resistor each void the run. ``tests/test_lna_enable.py`` holds the enable bench to tau ln 50 for a supply current that follows EN through one pole, takes the last entry of a ringing current, takes the final value from the operating point rather than from the transient's end, and fails a current that never settles, one that leaves the band, a current just outside 4.3 or 17.3 mA, and an operating point whose header drain or CASC2 sits below 0.9 VDD. The enable bench measures the whole supply current, bias cell included, because device currents cannot be probed on an extraction.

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

S21, mu, power, the enable time and the disabled current hold at every corner, and every mismatch sample at tt holds them too. S11 misses at every corner by about 3 dB, and NF at ss_hot reads 5.61 dB, because the schematic of each diode cell holds only its diodes. At 24 GHz the kit's diode models show about 0.3 fF between them, while the input network was sized for the pad of the extracted cells, 110 fF in the kit view and 154 fF in the junction view, the drawn wiring of both cells included. The schematic therefore shows a pad that the layout will not have, and its S11 and NF are not the figures that the extraction will give. The tool's check below runs the same benches with the extracted diode cells. The least mu reads 1.000 at every corner (1.000003 at ff_cold), at the low end of the grid, where the blocked input reflects almost all of the power.

The tool's check
----------------

``plumb-guard check`` (``make check``, part of ``make lna_a``) runs the benches of the binding rows (sparam, noise, bias, enable and disabled) on the schematic netlist of ``lna_a`` at the four corners, with the corner's MOS, resistor, capacitor and diode libraries and the spiral model, whose metal follows the corner's temperature (125 C at ss_hot). In both of its views the diode cells are their extractions from ``signoff extract``, so the pad carries the drawn wiring (67.9 fF for ``esd_dp`` and 54.8 fF for ``esd_dn`` in signoff's figures). The kit view keeps the extracted cells as drawn, with the kit's diode models, as signoff will see them after extraction. The junction-only view replaces each cell's diodes by its junction at the corner's reverse bias (the kit's cj0, m and vj over the drawn area and perimeter) in series with its contacts, 17 ohm each (SG13G2 Process Specification, section 2.14), those on the fingers and those on the ties each in parallel. A test runs that view through the diode bench and reads the junction and the wiring at both 1 MHz and 24 GHz within 1 %, where the kit's models read almost nothing at 24 GHz.

The check then goes round the sizing. It simulates Zs at the pad at the design corner in both views (``benches/zin.spice``), and when a figure misses its limit by the sizing's allowance (S11 3 dB, NF 0.5 dB) while the views' mean Zs reflects more than 0.05 against 50 ohm, it sizes the block again with the sizing's target moved by the difference, writes the schematic and runs the next round, three rounds at most. It stops with its figures when the misses are not the match's. A test reads Zs of a 30 ohm and 200 pH stand-in through the same bench as 30 + j30.16 ohm by hand.

Two more runs follow the rows. The robustness case repeats the sparam bench with 5 fF added from M1's drain to its gate and every rppd at its low corner (res_bcs), in the check's own decks only (design review, finding S18). The kick bench (``benches/kick.spice``) strikes M1's drain, M2's source, M2's gate and the feed node with a 20 uA step rising in 10 ps, 50 ps into a transient with EN high, and fails a node whose ringing between 1.0 and 1.35 ns after the step is more than a tenth of its ringing in the first 0.35 ns. Ringing below 10 uV counts as none. ``tests/test_kick.py`` holds the rule on tanks of known Q: a Q of 2 passes, a Q of 200 and a tank whose loss is cancelled fail, and an RC passes with no ringing. A node that is a port, ground or no plain name, a garbled cell, and a run that prints a bad figure, hangs or finds no ngspice each fail.

The table below is from ``make check`` on the working tree of commit 0966294 on 2026-12-22, 78 ngspice runs after one round of the loop, with the prediction of ``m1_half_width``, the robustness case and the kick. The ``rebuilt`` check of every ``signoff run`` compares this copy with the table just run.

.. include:: lna_a_check.rst

Every binding row holds at every corner in both views. NF at ss_hot reads 5.25 dB in the kit view and 5.35 dB in the junction view, 0.25 and 0.15 dB under the 5.5 dB limit, which is less than the 0.5 dB that the sizing allows for layout. S21 holds 12.80 dB at worst, S11 -17.8 dB (ff_cold, junction view), power 11.51 mW at ff_cold, the enable time 94.1 ns at ss_hot and the disabled current 1.384 uA at ff_hot, where the header MH holds M1's leakage (finding S17). The loop's first round read a mean Zs of 50.1+2.6j ohm, which reflects 0.026, so it did not size again. In the run before the target of ``specs/lna_a.toml`` was moved to 40.77+8.43j ohm, the target of 47.2+8.2j read 56.4-0.2j ohm (0.060) and the loop sized again.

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

The first two attempts keep the stacked design's density, LD1, input match and bias. Neither holds NF at ss_hot or ff_hot, and Lm also takes S11 past its limit at ff_cold. The fold's row is the sizing's own simulation of both stages, without the bias cell, so it reads 0.06 dB less NF at ss_hot than the check. The third attempt is the fold, sized by the tool from the density on with the input match redone on the fold's drain load, and it holds every row at every corner in the check above. In the fold's noise split at ss_hot (kit view, F - 1 = 2.303) M1's channel, induced gate and gate resistance take 38.0 %, M2 17.4 %, stage 2 21.0 %, LG 10.5 %, LS 1.1 % and Lf1 and Lf2 3.1 % together. M1's gate resistance alone is 10.7 %, because the model reads 8.34 ohm for the 7 instances against 0.92 ohm for the drawn gate.

Not covered yet
---------------

- ``lna_a`` is not drawn, so no row is judged on its extraction, and the layout budget of finding S22 is not yet held against a drawn cell.
- The iip3 and tlp benches of the stretch rows are not built.
