Bias cell
=========

The cell ``bias`` biases both stages of ``lna_a``. A self-biased reference on rppd sets a current that PMOS legs copy into two replicas of M1's finger. MBD carries the current density of the folded stage 1 and sets BIAS1, which feeds M1's gate through RB1 and M2's gate through RB2, so M1 and M2 run at one density and each draws in proportion to its instance count. MBD3, under its cascode MBC3, carries the density of stage 2 and sets BIAS3, which feeds M3's gate through RB3. CASC2 feeds M4's gate from VDD. EN low pulls every bias net to VSS and raises ENB, which turns off the PMOS header of M1's feed in ``lna_a``.

The design is ``specs/bias.toml``. ``plumb-guard bias-schematic specs/bias.toml -o xschem/bias.sch`` writes the schematic, and a test holds the committed ``xschem/bias.sch`` equal to it. ``xschem/bias.sym`` is the symbol that ``lna_a`` places.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - ground
   * - EN
     - in
     - high turns the cell on
   * - ENB
     - out
     - EN inverted, the gate of ``lna_a``'s feed header MH, low while EN is high
   * - BIAS1
     - out
     - gate voltage of M1 through RB1 and of M2 through RB2
   * - BIAS3
     - out
     - gate voltage of M3 through RB3
   * - CASC2
     - out
     - gate of M4, VDD through the switch MS2 and 1.7 kohm of rppd

Reference and enable
--------------------

The reference is the V_GS/R reference that the study below chooses. MN1's gate sits on the top of the rppd RR, so the current through RR is MN1's gate voltage over its resistance, about 91 uA at tt. MP1 and MP2 carry it in 16 fingers of 5 um at L 0.5 um, and every PMOS leg of the mirrors is made of the same finger, so a leg of n fingers carries n/16 of the reference's current. The start-up device MSK pulls ``pgate`` toward ``ngate`` until ``ngate`` rises.

The header MH, 16 fingers of 4 um at L 0.3 um, switches the cell's supply. Its drop is part of what the replica's drain loses below VDD, about 54 mV at ss_hot on 1.08 V, and its off current is the largest part of the cell's leakage with EN low, so it is sized between the two. The inverter MIP and MIN drives ENB, and with it the gates of MH, MS2, the pull-downs and the 200 um header of ``lna_a``'s feed.

Mirror of the folded stage 1
----------------------------

In the fold, M1's drain sits a feed's drop below VDD and M2's drain at VDD through LD1. M1's unit draws more current as its drain rises, and a replica whose drain sits about 0.2 V lower reads about 5 % low for M1 and 9 % for M2 (design review, finding S21). The replica therefore holds its drain as near those drains as the PMOS leg that feeds it allows, which is VDD less the leg's saturation voltage, 183 mV at ss_hot.

MP3 feeds the node ``replica``, the drain of MBD, whose gate is BIAS1. The keeper MF, a wide PMOS with its source and n-well on ``replica``, passes what MBD does not take to BIAS1, where the diode MBK carries it to VSS. The loop sets BIAS1 so that MBD takes its share of MP3's current. ``replica`` then sits one VSG of MF above ``keep``, the gate of MQ, a narrow PMOS diode from the cell's supply that carries MND's current through MKQ. The replica's drain therefore lies below the supply by the difference of two PMOS gate voltages at two current densities, and that difference follows the saturation voltage of the leg over the corners. MBK is a finger of M1 like MBD, so MF carries about half of MP3's current and can charge BIAS1, CB2 and M1's gate network with most of MP3's current when EN rises. The NMOS capacitor MCK holds ``keep`` low while the reference starts, so MF conducts as soon as MP3 does.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Nets
   * - MP3
     - sg13_lv_pmos, 60 fingers of 5 um, L 0.5 um
     - ``supply`` to ``replica``, gate ``pgate``
   * - MBD, MBK
     - sg13_lv_nmos, one finger of 2 um, L 0.13 um, rfmode 1
     - ``replica`` and BIAS1 to VSS, gates BIAS1
   * - MF
     - sg13_lv_pmos, 30 fingers of 5 um, L 0.5 um
     - ``replica`` to BIAS1, gate ``keep``
   * - MQ
     - sg13_lv_pmos, 1 um, L 0.5 um
     - ``supply`` to ``keep``, gate ``keep``
   * - MP5, MND, MKQ
     - 2 PMOS fingers of 5 um; NMOS of 1 um, L 0.5 um
     - ``supply`` to ``sink``, ``sink`` to VSS, ``keep`` to VSS
   * - MCK
     - sg13_lv_nmos, 10 x 10 um
     - gate ``keep``, the rest VSS

Mirror of stage 2
-----------------

Stage 2 runs at its own density, 0.043 mA/um against M1's 0.087 mA/um in the sizing, so BIAS3 has a leg of its own. MP4, 15 fingers, feeds MBD3 under MBC3, whose gate is CASC2, as M3 sits under M4. The legs' finger counts were chosen with the study below so that M1 and stage 2 draw their design currents at tt. MF's 30 fingers were chosen the same way, with MP3 at 62 fingers: with 18, 22 and 26 fingers the replica's drain at ss_hot on 1.08 V sat 46, 56 and 63 mV below VDD less MP3's saturation voltage, and at 18 and 22 fingers MP3 left saturation by 12.8 and 3.0 mV. The study's runs of that choice are not kept, and MP3 was then trimmed to 60 fingers after the input spirals were re-inverted.

Study
-----

``plumb-guard bias-study`` (``make bias-study``) runs the two references of the plan, the V_GS/R reference and a constant-gm reference, with the same start-up, mirrors and switches, on both stages of the sizing at the four corners, at 1.2 V and at each corner's own supply. The deck builds stage 1 as ``lna_a`` draws the fold: M1 with its feed through the header, whose gate is at 0 V, an ideal resistor of the design's feed resistance, the feed capacitor and Lf1, CF into M2's source, Lf2 to VSS, and M2's gate from BIAS1 through RB2 with CB2. The spirals are the project's model, and the feed and gate bypasses are ideal capacitors. The study fails when a stage's current lies outside 0.8 to 1.2 of the design's at any corner and supply, when the power exceeds the ``power_mw`` row of 12 mW at 1.2 V at any corner, when MP3 leaves saturation, when the replica's drain sits more than 80 mV below VDD less MP3's saturation voltage at ss_hot on 1.08 V, and on the start-up and EN low checks below.

The table was made by ``plumb-guard bias-study specs/bias_study.toml --output build/bias --workers 6``, the command of ``make bias-study``, on the design of ``tests/cases/design_lna_a.json`` (M1 7, M2 6, M3 and M4 7 instances) on the working tree of commit 0966294 on 2026-12-22, in 24 ngspice runs. The ``rebuilt`` check of every ``signoff run`` compares this copy with the table just built.

.. include:: bias_table.rst

The V_GS/R reference is taken again, with a sum of relative spreads of 1.211 against 1.390, and the constant-gm reference would draw 15.60 mW at ff_hot on 1.2 V. With the V_GS/R reference M1 draws 0.997, M2 0.950 and stage 2 1.003 of their design currents at tt. The ratios fall to 0.831 to 0.883 at ss_hot on 1.08 V and rise to 1.072 for M1, 1.020 for M2 and 1.114 for stage 2 at ff_cold on 1.32 V, following the reference's own spread. At ff_cold on 1.2 V the block draws 11.51 mW, within the 12 mW of the ``power_mw`` row. With ss or tt transistors against res_bcs the reference's current rises and the power row fails. M2's gate shares BIAS1, so its current follows its instance count, and it stays 4 to 5 % below M1's ratio at every point.

At ss_hot on 1.08 V the replica's drain sits at 0.823 V, 74 mV below VDD less MP3's 183 mV, so MP3 keeps 16 mV beyond its saturation voltage after the header's drop. M1's drain sits at 1.005 V and M2's at 1.075 V. At the other corners on their own supplies the replica sits 151 to 170 mV below VDD less the saturation voltage, because the keeper's margin is set by ss_hot, where MF has the least room between the replica's drain and BIAS1.

Every start-up reaches its working state, each current within 2 % of the operating point, 0.93 to 0.99 us after VDD starts to rise over 1 us. With EN low the cell draws 140.6 nA at ff_hot against the 200 nA allowed, every pulled-down node sits within 0.2 mV of VSS, and ENB sits at VDD.

The replica's drain voltage at ss_hot and MP3's saturation are checked on a simulation of the committed cell in ``tests/test_bias_study.py``, as are the currents of M1 and stage 2 at tt against their design currents within 3 % and M2's within the study's ratio. The checks of the stage ratios, the power row and the replica's limit are each tested just inside and just past their limits.
