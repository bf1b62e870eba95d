Spiral model
============

Every inductor of ``lna_a`` is an instance of the kit's SG13_dev ``inductor2`` PCell, a symmetric octagonal spiral on TopMetal2 with TopMetal1 underpasses. The kit has no simulation model for it, so plumb-guard writes its own: a lumped pi model from closed-form equations, kept once as the ngspice subcircuit ``inductor`` in ``models/spiral.spice`` and once in Python (``plumbguard/spiral.py``), which the sizing tool inverts. It is a model. No field solver stands behind it, and its figures are checked against the second methods below, each of which has its own limits.

Ports and parameters
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Connects
   * - ``p``
     - far end of the LA feed strip, 1 um below the PCell's pin
   * - ``m``
     - far end of the LB feed strip
   * - ``sub``
     - the substrate under the spiral, tied to VSS

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Range plumb-guard accepts
   * - ``w``
     - trace width, in metres as the kit's symbol writes it
     - 2 to 30 um, on the PCell's 10 nm grid
   * - ``s``
     - space between turns
     - 2.1 um or more, on the 5 nm grid
   * - ``d``
     - inner diameter of the innermost turn, flat to flat
     - the PCell's smallest d for w, s and nr_r or more, on the 10 nm grid
   * - ``nr_r``
     - turns
     - 1 to 4
   * - ``branch``
     - 1 keeps the oxide and substrate branch; 0 leaves it out for an extracted netlist that carries the spiral's capacitance itself
     - 0 or 1, default 1

The lower limits are the PCell's own (its Wmin, Smin and ``inductor_minD``). The PCell does not refuse a smaller d: it draws its minimum without a warning (in a drawing of 2026-12-21, d = 40 um asked of a three-turn spiral of w = 8 um came out at 123.97 um, with a label that still reads 40), so ``plumb-guard`` refuses it instead. TopMetal2 wider than 30 um needs slits outside an IND marker (SG13G2 Layout Rules Rev. 0.4, section 7.3, Slt.c), and the leads leave the marker. Four turns is the most that the proximity term below was compared for. The subcircuit itself checks nothing, so a netlist must come from the tool or be held to these ranges.

The project's xschem symbol ``xschem/spiral.sym`` (pins p, m, sub) calls the subcircuit as ``X... p m sub inductor w=... s=... d=... nr_r=...``. It writes no ``m=``, which ngspice can drop silently on a subcircuit, and its ``lvs_format`` writes the L line that the kit's LVS reader takes. The kit's own ``inductor`` symbol writes ``m=`` and is not used.

Geometry
--------

The model follows the PCell's drawing. Turn k (0 innermost) has the inner flat-to-flat diameter d + 2k (w + s + 0.01 um), since the PCell adds 10 nm to every pitch, and the outer diameter is d + 2 (nr_r - 1)(w + s + 0.01 um) + 2w. The IND marker is an octagon 30.01 um larger on every side, and its bounding square is the footprint that the inversion holds to an area. Each lead runs from 1 um below the marker to the inner turn, 31 um + (nr_r - 1)(w + s) + w/2 long to the turn's centre line. The leads are TopMetal2 for one turn and TopMetal1 under the turns for more, with TopVia2 arrays at every change of metal.

Equations
---------

Inductance. Each turn is taken as a circular loop of the same area as its centre-line octagon, radius R = 0.5135 (d_k + w). A loop's self inductance is mu0 R (ln(8R/g) - 2), with g = 0.2235 (w + t) the geometric mean distance of the trace's cross-section, and each pair of loops adds twice Maxwell's series for coplanar coaxial circles, M = mu0 r ((1 + 3x) ln(8r/c) - 2 - x) with r = sqrt(R_i R_j), c = |R_i - R_j| and x = c^2 / (16 r^2) (Rosa and Grover, "Formulas and Tables for the Calculation of Mutual and Self-Inductance"; Grover, "Inductance Calculations"). The two leads are bars carrying opposite currents, 2 (L_bar - M_pair), with Greenhouse's bar formula L_bar = (mu0/2pi) l (ln(2l/(w+t)) + 0.50049 + (w+t)/(3l)) and Grover's mutual inductance of two parallel filaments at the leads' centre spacing. Mutual inductance between the leads and the turns is left out.

The modified Wheeler expression for an octagon (Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", IEEE JSSC 1999, Table I), L = 2.25 mu0 n^2 d_avg / (1 + 3.55 rho), was the first choice. Against the Greenhouse sum of the drawn cells it reads 5.6 to 26 % high (table below), so it is kept only for comparison (``spiral.wheeler``) and the loops above replace it.

Resistance. The DC resistance is the sheet resistance times the centre-line length over w: the turns on TopMetal2, less the gap of w + s where the leads enter, the leads on their own metal, and each TopVia2 array at 1.1 ohm over its via count. The PCell's via array has floor((w + 0.06)/1.96) vias a side in the model. The PCell rounds half to even there, which draws one row fewer at w = 1.96 k + 1.9 um for even k, and the model ignores that difference of at most a few milliohms.

Skin and proximity effect enter through an equivalent round wire. A strip's current at high frequency spreads over pi (w + t)/2, the perimeter of the circle of its conformal equivalent radius (w + t)/4, so the strip is given the round wire with the same area over that perimeter, of radius a = 4 w t c / (pi (w + t)). The factor c = 1 + (nr_r - 1) 0.105 ln(1 + w/s) shortens the perimeter for the crowding that neighbouring turns cause. The round wire's impedance is realised as a ladder of seven concentric shells, cut at 1.5, 4, 9, 18, 33 and 60 % of a from the surface, and scaled by the strip's area over the wire's, which keeps the strip's DC resistance and the wire's frequency behaviour. Shell k has R_k = R_dc / (its share of the area), and the inductance between shells k and k + 1 is mu0 l a^2 / (2 w t) ln(m_k / m_(k+1)), with m_k the radius that halves shell k's area. The turns and the leads each have their own ladder, the leads without the proximity factor. The ladder follows the exact Bessel solution of the round wire within 3 % from 1 to 50 GHz at -40, 27 and 125 C for widths of 2 to 30 um and up to four turns (``tests/test_spiral.py``, run of 2026-12-21).

Temperature. Every ladder resistor carries the metal's first-order temperature coefficient (ngspice ``tc1``, referred to 27 C), 3800 ppm/K on TopMetal2 and 3700 ppm/K on TopMetal1, and the ladder inductances do not change. The DC resistance then rises by 37.2 % at 125 C (3800 ppm/K over 98 K), and where skin effect holds the resistance follows the square root of the resistivity, as it must (17 %, the square root of 1.372; ``tests/test_spiral.py`` holds the 50 GHz ratio between 15 and 25 %). The via resistance is held at its 27 C value, as the process specification gives it no coefficient.

Inductance of the series branch. The series inductor is the total above less the ladders' own inductance at DC, so the series branch reads the total at low frequency and somewhat less at 24 GHz, where the current has left the trace's interior.

Capacitance. The underpass overlaps, three for every turn past the first (one under each lead and one at each crossing), are w^2 at 13 aF/um2 between p and m. The turns, as one band of width nr_r w + (nr_r - 1) s along the octagon of mean diameter (d + outer)/2, and the first 31 um of the leads face the silicon through the oxide. Each gets Sakurai and Tamaru's line over a plane (IEEE Trans. Electron Devices, 1983), C/l = eps0 (eps_ox 1.15 w/h + eps_f 2.80 (t/h)^0.222), where h is the height over the silicon and eps_f the permittivity of the fringe. TopMetal2's fringe field runs partly through the 1.9 um of passivation and the air above it, so eps_f = 3.3 there, chosen from the 2D solves of single strips (the table below shows how that choice holds for the bands). TopMetal1 lies under 2.8 um of oxide and keeps eps_f = 4.1. The oxide capacitance is split equally between the two ends.

Substrate. The silicon under the spiral is a disc of the outer octagon's area on a half-space of the substrate's resistivity, R = rho / (4 a_disc) and C = 4 eps_si eps0 a_disc, whose product is the silicon's relaxation time. Each end gets 2R in parallel with C/2 to ``sub``. The substrate's return is taken at infinity, which is an upper bound on R where a substrate ring is near, and the epitaxial layer (20 ohm cm, 3.75 um) is left out.

Process numbers
---------------

Every number comes from the SG13G2 Process Specification Rev. 1.2, whose electrical figures are measured at 27 C (section 1.2).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Section
   * - TopMetal2 sheet resistance (RSTM2), target
     - 11 mohm/sq (7.5 to 14.5)
     - 2.13
   * - TopMetal1 sheet resistance (RSTM1), target
     - 18 mohm/sq
     - 2.13
   * - temperature coefficients TC1RSTM2, TC1RSTM1
     - 3800, 3700 ppm/K
     - 2.13
   * - substrate resistivity (RSBLK)
     - 50 ohm cm
     - 2.13
   * - TopMetal2 to TopMetal1 via (RTV2)
     - 1.1 ohm a via
     - 2.14
   * - thickness of TopMetal2, TopMetal1 (TTM2, TTM1)
     - 3.0, 2.0 um
     - 2.16
   * - silicon to TopMetal1 bottom: TSTI 400, TILD0 640, TMET1 420, four times (540 + 490), TILDTM1 850 nm
     - 6.43 um
     - 2.16
   * - TopMetal1 top to TopMetal2 bottom (TILTM2)
     - 2.8 um, so TopMetal2 sits 11.23 um over the silicon
     - 2.16
   * - passivation over TopMetal2 (TPASS1, TPASS2)
     - 1.5 um oxide, 0.4 um nitride
     - 2.16
   * - TopMetal2 to TopMetal1 area capacitance (CATOPMET2)
     - 13 aF/um2
     - 2.17
   * - relative permittivity of oxide, nitride, silicon
     - 4.1, 6.6, 11.9
     - 1.1

The spread of TopMetal2's sheet resistance (up to 14.5 mohm/sq, 32 % over target) is not in the model, because the specification's corners set only the transistors, resistors and capacitors of the kit. The model takes the target at every corner and the temperature of the corner.

Second methods
--------------

Each figure of the model is compared with a method of its own.

- Python against ngspice. ``benches/spiral_ac.spice`` runs the subcircuit in ngspice 45 and reads Y11 and Y21 at 1, 24 and 50 GHz with ``sub`` grounded. For three geometries of one, two and three turns, at 27 C and 125 C, and once with ``branch=0``, every admittance agrees with the Python model within 1 % (in the runs of ``tests/test_spiral.py`` on 2026-12-21 the largest difference was 4e-6, relative). A resistance raised by its DC value, or the wrong temperature, moves the comparison past that bar.
- Inductance against a Greenhouse sum. ``plumbguard/greenhouse.py`` draws the PCell with the kit's library, reads the shapes it writes back from the GDS, turns each into its centre line and joins them into one chain of straight segments from LA to LB, with a vertical segment at every TopVia2 array. The sum takes each segment's bar self inductance and the mutual inductance of every pair, from sub-filaments (six across the width and two through the thickness) with Grover's closed forms for parallel filaments and a Neumann integral for the others. Six by two sub-filaments stayed within 0.06 % of twelve by four in seven geometries run on 2026-12-21, and ``tests/test_greenhouse.py`` holds that step within 0.2 % for one.
- Resistance against a filament solve. ``plumbguard/filament.py`` cuts the spiral across: nr_r TopMetal2 strips on each side, the two sides d apart with opposite currents, each strip constrained to the same current. Each strip is divided into filaments graded to a fraction of the skin depth at every face, with exact geometric mean distances, and the quasi-static system is solved at 24 GHz. The substrate is left out. In runs of 2026-12-21 refining the mesh moved the ratio by under 0.2 %, and the solver reproduced the Bessel solution of a round wire within 0.5 %. At 24 GHz the one-face and whole-perimeter formulas give R_ac/R_dc of 5.1 and 2.0 for a 10 um strip, against 2.73 from the filament solve, so neither is used.
- Oxide capacitance against a 2D solve. The same module solves Laplace's equation by finite differences across the band of strips over the silicon, in the layered stack of the table above, with the walls far enough out to move the result by under 0.2 %. In runs of 2026-12-21 it reproduced Hammerstad's microstrip within 0.9 % and the parallel plate within 1.2 %.

The table below was made by ``make spiral-table`` on 2026-12-21, and the ``rebuilt`` check of every ``signoff run`` compares this copy with the one just built. R_ac/R_dc is the turns' own ladder against the filament solve of the cut at 24 GHz and 27 C, and the capacitance columns are per micrometre of the band.

.. include:: spiral_table.rst

Against the Greenhouse sum the model holds all nine geometries within 5 % (from -1.3 % to +5.0 %, the widest single turn being the worst), and the modified Wheeler expression misses all nine by 5.6 to 26 %. Both sides are low-frequency inductances, with the current spread evenly over the trace as the Greenhouse sum assumes. At 24 GHz the model's series branch reads 2.8 to 5.5 % less, the ladders' internal inductance, which no second method here checks. The nine misses stay in ``tests/test_spiral.py`` as listed failures (``tests/misses.toml``). Against the filament solve the turns' resistance holds within 10 % at 24 GHz in all nine (from -9.6 % to +6.6 %). At 1, 6 and 50 GHz the same comparison (run on 2026-12-21, not in the table) runs from -12.5 % (a single 30 um turn at 1 GHz, where the filament solve already sees the current crowd to the edges) to +10.8 % (three turns at 6 GHz). The proximity coefficient 0.105 was chosen from filament solves of one-sided bands of two and three strips at 24 GHz, made with a first version of the solver whose ratios differ from the present one's by up to 2 %, and eps_f = 3.3 from 2D solves of single strips of 2 to 20 um, so neither comparison is independent for the figures it was chosen on. The spirals of the cut, with both sides and up to four turns, and the bands of the capacitance test were not used for those choices. The capacitance holds within 3.5 % for single strips and within 5.1 % for the bands, the widest band (two turns of 20 um) being the worst.

The rows whose self-resonance is below 24 GHz (the three- and four-turn spirals of several nanohenries, and two turns of 20 um at d = 180 um) show Q near or below zero. They are in the table for the second methods, not as candidates.

The kit's estimate
------------------

The PCell's default, w = 2 um, s = 2.1 um, d = 15.48 um and one turn, carries the estimate 33.3 pH and 577.7 mohm. In the spiral table and ``tests/test_spiral.py`` of 2026-12-21 the model gives 40.1 pH between its terminals and the Greenhouse sum of the drawn cell 40.3 pH, of which the body alone is 23.1 pH. The kit's figure is neither, and lies within 6 % of the modified Wheeler expression of the body (35.2 pH). Its resistance is exactly the centre line from the pins' middles at 10 mohm/sq (579 mohm), where the process specification gives 11 mohm/sq, and the model reads 648 mohm. Both comparisons are kept in the tests as listed misses, with a bar of 10 %.

Inversion
---------

``plumb-guard spiral-invert L --q Q --area A`` (``spiral.invert``) turns an inductance at 24 GHz into inductor2 parameters. For every turn count from 1 to 4, every space of 2.1, 3 and 5 um and every width from 2 to 30 um in steps of 0.5 um, it finds on the 10 nm grid the d whose series inductance at 24 GHz and 27 C is nearest the target, and drops the geometry when its smallest d is already too large, when the d that is needed does not fit the area, or when it resonates below 50 GHz, the top of the stability sweep. Of the rest it takes the highest Q at 24 GHz with 125 C metal, the corner at which the noise row binds, and of equal Q the smaller footprint. It prints the chosen spiral at three temperatures, how many geometries were dropped and why, the best of another turn count, what stops a wider trace, and whether the wanted Q is reached. A wanted Q that is not reached ends the command with status 1.

For a square of 200 um (40000 um2) the runs of 2026-12-21 gave:

.. list-table::
   :header-rows: 1

   * - L at 24 GHz
     - Chosen w, s, d, nr_r
     - Q at 24 GHz, 27 C / 125 C
     - Self-resonance
     - What limits it
   * - 120 pH
     - 10.5, 2.1, 57.01 um, 1
     - 20.7 / 17.5
     - 204 GHz
     - at 11 um the PCell's smallest d already exceeds the inductance
   * - 300 pH
     - 7, 5, 124.18 um, 1
     - 19.4 / 16.6
     - 99 GHz
     - at 7.5 um the inductance does not fit the area
   * - 500 pH
     - 7, 2.1, 67.44 um, 2
     - 17.4 / 15.2
     - 76 GHz
     - at 7.5 um the PCell's smallest d already exceeds the inductance

Q of 20 at every corner, as the noise probe of finding S7 in the design review assumed, is therefore not reached by a 500 pH spiral within that square with hot metal, and the PCell's smallest d caps the width of small spirals.

LVS of one spiral
-----------------

The cell ``spiral_test`` (``specs/spiral_test.toml``, ``plumbguard/spiral_cell.py``) holds one inductor2 of w = 8 um, s = 2.1 um, d = 130 um and two turns, its leads brought out on TopMetal1 to the ports LA and LB, and a substrate tie labelled SUB. ``make spiral-lvs`` draws it, netlists its schematic through the project's symbol, runs the kit's KLayout LVS deck (``run_lvs.py``, flat mode) and then the project's own check, which compares the extracted spiral's w, s and d with the parameter file within 0.5 % and its nr_r exactly. In ``make spiral-lvs`` of 2026-12-21 the deck matched the clean cell in about 4 s and read w 8, s 2.1, d 130.02 um and nr_r 2. A 0.5 % bar holds the deck's rounding (in runs of the deck by hand on 2026-12-21, s up to 3 nm short and d about 26 nm long a turn past the first) and is ten times tighter than the deck's own 5 %, which lets through a d that the PCell had widened by 1.6 %.

Finding M2 of the design review held that the deck never compares nr_r. The runs of 2026-12-21 show otherwise: KLayout compares every primary device parameter, and the deck sets tolerances for w, s and d only, so a schematic of three turns against a layout of two fails the deck too. The own check stands all the same, for its tighter bar and because it names what differs. The deck's nr_r is its count of separate TopMetal2 pieces in the spiral, which equalled the drawn turns in every case read by hand on 2026-12-21 (1 to 8 and 10 turns).

The planted fault ``spiral_turns_wrong`` (``tests/faults/spiral_turns_wrong.patch``) draws one turn more than the spec asks. In ``signoff run`` of 2026-12-21 its command, ``make spiral-lvs``, exited with 2 and printed "has nr_r 3 where the spec asks 2", which the fault entry requires. The cell joins the sign-off configuration as a cell only with the LNA's own extraction.

Findings for the layout of ``lna_a``: the PCell's pins are TopMetal2 for one turn and TopMetal1 for more, and stick out 1 um below the marker, where the leads must connect, because the deck takes top metal inside the marker out of the wiring. In flat mode the PCell's own LA and LB labels also name the nets, so ports named otherwise become ``IN|LA`` and fail; deep mode matched the same cell (runs of 2026-12-21). Terminal 1 is the leftmost lead, so a rotated or mirrored instance needs its schematic pins to follow. The substrate terminal joins the general substrate and is named by any labelled tie. The extracted netlist's device lines start with a number (``1$1``) and are no input for ngspice.

Not covered
-----------

- The model is lumped. The spirals that the inversion chose for 120 to 500 pH in the runs of 2026-12-21 have 0.28 to 0.63 mm of trace, up to a fifth of the 3 mm wavelength in oxide at 50 GHz, where a lumped pi model starts to lose the distributed phase. The rows of several nanohenries in the table have up to 1.8 mm and are far past their self-resonance there.
- Eddy currents in the substrate, the metal's sheet-resistance spread, the temperature of the substrate's resistivity and the epitaxial layer are not modelled.
- The mutual inductance between the leads and the turns, and the via stubs that carry no current (2.4 to 4.6 % of the drawn metal in the Greenhouse readings of 2026-12-21), are left out of the model; the Greenhouse sum has the first and not the second.
- The oxide and substrate branch was compared with the 2D solve per unit length only. The comparison with klayout-pex on a drawn spiral belongs to the extraction of ``lna_a`` (``plumb:extraction``).
