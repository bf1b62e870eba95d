ESD diodes
==========

The RF pad of ``lna_a`` carries two diodes. JV_T (cell ``esd_dp``) is a p+/n-well diode from RFIN to VDD on the kit's ``dpantenna`` model, and JV_B (cell ``esd_dn``) is an n+/p-substrate diode from VSS to RFIN on the kit's ``dantenna`` model. In normal operation the pad rests at its external DC level of 0 V behind the DC block, so JV_B is held at 0 V and JV_T at VDD of reverse bias. Both are then capacitances that the input match absorbs. Under a positive pulse JV_T conducts to VDD, and under a negative one JV_B conducts from VSS.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Layer
     - Connects
   * - ``esd_dp``
     - RFIN
     - TopMetal1, upper bus
     - anode, the p+ fingers
   * - ``esd_dp``
     - VDD
     - TopMetal1, lower bus
     - cathode, the n-well through the n+ ties and the n+ guard ring
   * - ``esd_dn``
     - RFIN
     - TopMetal1, upper bus
     - cathode, the n+ fingers
   * - ``esd_dn``
     - VSS
     - TopMetal1, lower bus
     - anode, the substrate through the p+ ties and the p+ guard ring

Layout
------

Each cell is drawn by ``plumb-guard draw`` (``plumbguard/diode.py``, klayout.db) from its parameter file in ``specs/``. No kit macro or PCell is placed. The schematics ``xschem/esd_dp.sch`` and ``xschem/esd_dn.sch`` place the kit's ``dpantenna`` or ``dantenna`` symbol once with an instance name of 50 bits (``D[49:0]``), which xschem writes as 50 instances, one a finger.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Key
     - ``esd_dp``, ``esd_dn``
     - Limit
   * - finger width W, along the finger
     - ``finger_width_um``
     - 1.0 um
     - 0.48 um or more, on the 5 nm grid
   * - finger length L, across the finger
     - ``finger_length_um``
     - 0.48 um
     - 0.48 um or more, on the 5 nm grid
   * - fingers N
     - ``fingers``
     - 50
     - 1 to 400
   * - metals that carry the finger strips
     - ``comb_metals``
     - 1 (Metal1)
     - 1 to 5

The reference chose 50 fingers of W = 1 um at L = 0.15 um, its design rule minimum ("ESD-Protected K-Band Low-Noise Amplifiers Using RF Junction Varactors in 65-nm CMOS", Section II, Table I). The kit defines ``dantenna`` and ``dpantenna`` down to 0.48 um on a side, so L = 0.48 um is the translation, and the drawn junction of each 50-finger cell is 24.0 um2 of area and 148 um of perimeter.

The junction fingers alternate with tie strips of the same width at 0.24 um spacing, so every finger has a tie on both sides. Each junction finger lies under its own diode recognition shape (Recog, 99/31), which is how the kit's decks and Magic find the device. The closed guard ring (n+ on VDD inside the n-well of ``esd_dp``, p+ on VSS around ``esd_dn``) forms the outer ties beside the first and last fingers and encloses both buses. Every strip and the ring carry one column of contacts at the rule pitch, which is the most that fits (three a finger at W = 1 um).

The Metal1 strips of the junction fingers run 0.6 um past the fingers into the junction bus above, and the tie strips into the tie bus below. On each bus every metal from Metal1 to Metal5 is stacked with full Via1 to Via4 arrays at the array spacing, and TopVia1 arrays lead to the TopMetal1 bus, where the port is labelled.

The finger strips run on Metal1 only. Strips on every metal up to Metal5 were drawn as ``esd_dp_comb5`` and ``esd_dn_comb5`` and are signed off with the others; in the table below their wiring at RFIN is 144.1 fF against 54.8 fF, because the two interleaved combs then couple on five layers instead of one. The junction, the contacts and the bus via arrays are the same in both. The Metal1 strip of a finger is 3.3 squares long, which adds at most about 0.4 ohm a finger at the kit's 0.11 ohm per square.

Capacitance and the diode table
-------------------------------

``make esd-table`` writes the table below for 25, 50 and 75 fingers and for the two combs (``specs/esd_table.toml``). Each row is a drawn cell that ``signoff run`` checks for DRC, LVS and extraction.

.. include:: esd_table.rst

The columns are found as follows.

- Junction: the depletion capacitance C = Cj0 / (1 + V/vj)^m of the kit's area card times the drawn area plus its perimeter card times the drawn perimeter (``darea`` and ``dperim`` for ``dantenna``, ``dparea`` and ``dpperim`` for ``dpantenna``), read from the kit's ``diodes.lib`` at 27 C. The corner cards have no capacitance.
- Kit model: the testbench ``benches/diode_cap.spice`` drives RFIN of the cell's schematic netlist with the other port at AC ground and its DC level, and takes C = Im(Y)/omega and R = 1/Re(Y) at 1 MHz and 24 GHz. At 1 MHz the model must agree with the junction column within 2 %, or the table is not written.
- At 24 GHz the kit cards put their area-scaled rs (2.19e5 ohm um2 in ``darea``, 1.73e5 ohm um2 in ``dparea``) in series with the junction, so a 50-finger diode reads about 0.14 fF and about 0.2 mS (4 to 5 kohm). This is a limit of the kit's models, which are fitted for reverse-biased DC use, and not of the drawn diode.
- Wiring at RFIN: the sum of every capacitor with one end on RFIN in the Magic extraction that ``signoff extract`` writes. Extracted cell: the same testbench run on that extracted netlist at 1 MHz, which must read the kit model and the wiring again within 2 %.
- It2 is transferred from the reference's Table I by junction perimeter. The row of the same finger width and the nearest finger count is taken, and its It2 is scaled by the drawn perimeter over the row's own N x 2 x (W + L). All three 1 um rows give 12.2 mA per um of perimeter. This is a transfer from the reference's 65 nm process, not a measurement of a diode on this kit. The HBM level is It2 x 1.5 kohm.

The kit-model columns have a second method in the tests: one row is measured on a 2-finger ``esd_dp`` case written in ``tests/cases/diode_measure``, and its 24 GHz figures (0.0057 fF and 108.5 kohm in ``make test`` on 2026-12-22) agree within 2 % with Y = sum of 1 / (rs / A + 1 / (j omega C)) over the area and perimeter cards at 1.2 V reverse bias, computed in the test from the cards' numbers.

The table was made by ``make esd-table`` on 2026-12-21 with ngspice 45 and Magic 8.3.629 (through ``signoff extract`` of signoff 1.6c). The copy here is ``doc/esd_table.rst``, and the ``rebuilt`` check of every ``signoff run`` compares it with the table just built.

Shunt capacitance at the pad
----------------------------

With 50 fingers each, the pad sees 18.8 fF (JV_T at 1.2 V) and 25.2 fF (JV_B at 0 V) of junction and 2 x 54.8 fF of drawn wiring, 153.6 fF in all. The plan's budget held 40 to 60 fF of junction plus the drawn metal, and its review (M10) estimated 10 to 30 fF of metal a diode, so the drawn wiring is about twice that estimate. Note that an extracted netlist with the kit's diode models carries the wiring but almost none of the junction at 24 GHz, so signoff's runs of ``lna_a`` will see about 110 fF where silicon has about 154 fF. The sizing must hold S11 for both, and the 25-finger rows (40.4 fF and 37.2 fF a diode, 0.90 A transferred) show the trade against ESD level.

Sign-off
--------

``signoff run signoff/lna_a.toml`` on 2026-12-21 passed drc, lvs, pex, lock, rebuilt and faults for all eight diode cells, with ``lna_a`` itself open under its pending rows. The planted fault ``esd_dn_finger_deleted`` (``tests/faults/esd_dn_finger_deleted.patch``) draws ``esd_dn`` with 49 fingers against its schematic's 50, and lvs catches it.

Pulse testbench
---------------

The bench ``xschem/tlp.sch`` forces 1.33 A into RFIN of the unpowered block, rising in 10 ns, flat to 110 ns and falling in 10 ns, with EN at VSS and RFOUT open. It runs four transients. In PS and PD the pulse is positive, and in NS and ND negative. VSS is the return in PS and NS, and VDD in PD and ND. The returning rail sits on ground through 1 mohm, and the floating one through 1 Gohm, which carries 1 uA at 1 kV. Each pad figure is the peak of \|V(RFIN) - V(return)\| from 0 to 120 ns, so the negative modes read as magnitudes. The bench also prints the peaks of M1's \|V(gate1) - V(source1)\| and \|V(gate1) - V(drain1)\| in each mode (``m1_vgs_ps_v`` and so on). Because the pulse is the only source, the corner's supply is not used.

The thin-oxide sg13_lv_nmos is limited to 1.6 V between gate and source, gate and drain, and gate and bulk by the safe-operating-area limits of its cards in the kit's SG13G2_dev MOS model library (PSP 103.6, revision 200310). M1's printed peaks are compared with that figure. The kit's models have no oxide breakdown, so a peak above it is a figure of the model only.

The kit's diode cards are fitted for reverse bias. Their series resistance scales with area (2.19e5 ohm um2 in ``darea``, 1.73e5 ohm um2 in ``dparea``) and their high-injection knee is low, so a 50-finger cell reads about 1.5 kohm in forward conduction. A single ``esd_dp`` on these cards, driven from RFIN with VDD on ground, reads 2031 V at 1.33 A and 16.4 V at 10 mA at tt (a direct ngspice run of the cell's schematic netlist on 2026-12-22). On the whole block at 1.33 A the transient does not finish. The circuit of the tt deck that signoff writes, run directly in ngspice, advanced 0.28 ns of the PS transient in 11.6 minutes, and ``signoff sim signoff/lna_a.toml tlp --schematic --corner tt`` was stopped after 20 minutes without a figure. The bench is therefore not a ``[[bench]]`` of ``signoff/lna_a.toml``, and the four pad rows, stretch rows that gate nothing, read "not measured". The schematic of each diode cell holds only its diodes, without the wiring and contacts of the drawn cell, so these figures are bound to the kit's models twice over.

Clamp-limited level
-------------------

``plumb-guard tlp-level`` runs the same bench in PS and ND alone at each corner and finds the largest pulse that keeps the pad within the 4 V of the pad rows. It halves from 1.33 A as many times as the clamp study does (8, to 5.2 mA) with the clamp study's own halving. It runs the least pulse first, so a level below it is stated as such and never returned as zero. The HBM estimate is the current times 1.5 kohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - ND: largest pulse (A)
     - ND: HBM estimate (kV)
     - ND: pad at 5.2 mA (V)
     - ND: M1's \|VGS\| at 5.2 mA (V)
     - PS: largest pulse (A)
   * - tt
     - below 0.0052
     - below 0.008
     - 10.7
     - 5.68
     - not found, the least pulse ran 25 minutes unfinished
   * - ss_hot
     - below 0.0052
     - below 0.008
     - 10.5
     - 6.00
     - not found, the least pulse ran 13 minutes unfinished
   * - ff_cold
     - below 0.0052
     - below 0.008
     - 10.8
     - 5.27
     - not run
   * - ff_hot
     - below 0.0052
     - below 0.008
     - 10.4
     - 5.27
     - not run

The ND figures are from ``plumb-guard tlp-level build/benches/tlp.spice --mode nd --output build/tlp_nd --workers 1`` on the schematic netlist of ``lna_a``, with the kit's diode models, on the working tree of commit a9bdde1 on 2026-12-22. Even the least pulse of 5.2 mA takes the pad to 10.4 to 10.8 V at every corner, about 2 kohm, which is the forward resistance of JV_B on the kit's ``dantenna`` cards and not that of the clamp. On the kit's models the block's level in ND therefore lies below 5.2 mA, or 7.8 V as I x 1.5 kohm, and M1's gate already sees 5.3 to 6.0 V against its 1.6 V limit at that current. In PS the run of the least pulse (``--mode ps``, one corner each) was stopped unfinished after 25 minutes at tt and 13 minutes at ss_hot, where each ND run took about 4 s, and ff_cold and ff_hot were not run, so no PS level is stated. PS crosses JV_T on the ``dpantenna`` cards, which read about 1.5 kohm by themselves, so the PS level on these models is expected near the ND one, but that was not measured.

The kit's models leave out what decides the level at these currents. Neither the diode cards nor the MOS cards describe snapback, second breakdown, self-heating or the conductivity modulation that lowers a diode's resistance at high current, and the diode cards' series resistance is a fit to reverse-bias data. The clamp-limited level of the supply path alone is 0.390 A at ss_hot, or 0.58 kV (the clamp page), and the 50-finger diodes' transferred It2 is 1.80 A, or 2.70 kV (the diode table). The datasheet must state both beside the figure above, and say that the block's figure is bound to the kit's diode models.

Not covered
-----------

- No pulse on the block finishes at 1.33 A on the kit's models, and no junction-only view of the diodes under forward conduction is run. The It2 column is the transfer above.
- The guard ring of each cell is drawn closed, and the project's guard-ring check passes every finger of both cells (described on the clamp page).
- The current density in the Metal1 strips during a pulse is not computed.
