* lumped pi model of the kit's SG13_dev inductor2 spiral, written for plumb-guard; a model, not a field solution
* parameters as the kit's xschem symbol gives them, in metres and turns; branch=0 leaves out the
* oxide and substrate branch, for extracted netlists that carry the spiral's own capacitance
* the equations and process numbers are stated in the reference manual, spiral model page
* the subcircuit does not check the PCell's limits: plumb-guard refuses a geometry outside them

* mutual inductance of two coplanar coaxial loops of radii a and b, Maxwell's series to its second term
.func spiral_coaxial(a, b) {4e-7 * 3.141592653589793 * sqrt(a * b) * ((1 + 3 * pow(b - a, 2) / (16 * a * b))
+ * ln(8 * sqrt(a * b) / abs(b - a)) - 2 - pow(b - a, 2) / (16 * a * b))}

.subckt inductor p m sub w=2e-6 s=2.1e-6 d=15.48e-6 nr_r=1 branch=1

* process numbers, SG13G2 Process Specification Rev. 1.2 (2.13, 2.14, 2.16, 2.17, 1.1)
.param sheet2=11e-3 sheet1=18e-3 tc2=3800e-6 tc1v=3700e-6 via2=1.1
.param thick2=3.0 thick1=2.0 overlap=13.0 epsr=4.1 epsrsi=11.9 rhosub=0.50
.param height1={0.40 + 0.640 + 0.420 + 4 * (0.540 + 0.490) + 0.850}
.param height2={height1 + 2.000 + 2.800}

* TopMetal2's fringe runs partly through the passivation and air, so it takes its own permittivity
.param fringe2=3.3

* constants
.param circle=3.141592653589793
.param mu0={4e-7 * circle} eps0=8.8541878128e-12 octagon={8 * tan(circle / 8)}
.param proximity=0.105 gmdfactor=0.2235

* geometry as the PCell draws it, in um
.param wu={w * 1e6} su={s * 1e6} du={d * 1e6} n={nr_r}
.param pitch={wu + su + 0.01}
.param outer={du + 2 * (n - 1) * pitch + 2 * wu}
.param band={n * wu + (n - 1) * su}
.param bandlength={octagon * (du + outer) / 2}
.param turnlength={octagon * (n * (du + wu) + pitch * n * (n - 1)) - (wu + su)}
.param lead={31.0 + (n - 1) * (wu + su) + wu / 2}
.param cross={floor((wu / sqrt(2) + su / 2) / 0.005 + 0.001) * 0.005}
.param viax={cross + floor(su * 0.4143 / 0.005 + 0.001) * 0.005 + 0.02}
.param spacing={n <= 2 ? wu + su : 2 * (viax + 1.5 * wu + su)}
.param leadthick={n == 1 ? thick2 : thick1}
.param leadsheet={n == 1 ? sheet2 : sheet1}
.param leadtc={n == 1 ? tc2 : tc1v}
.param leadheight={n == 1 ? height2 : height1}
.param leadfringe={n == 1 ? fringe2 : epsr}
.param viaside={floor((wu + 0.06) / 1.96)}
.param arrays={n == 1 ? 0 : 2 + 2 * (n - 1)}

* inductance: the turns as coaxial circular loops of equal area (Maxwell), the leads as opposed
* bars (Greenhouse bar, Grover filaments)
.param area={sqrt(2 * (sqrt(2) - 1) / circle)} gmd={gmdfactor * (wu + thick2) * 1e-6}
.param on1={n > 1 ? 1 : 0} on2={n > 2 ? 1 : 0} on3={n > 3 ? 1 : 0}
.param r0={area * (du + wu) * 1e-6} r1={area * (du + 2 * pitch + wu) * 1e-6}
.param r2={area * (du + 4 * pitch + wu) * 1e-6} r3={area * (du + 6 * pitch + wu) * 1e-6}
.param lself={mu0 * (r0 * (ln(8 * r0 / gmd) - 2) + on1 * r1 * (ln(8 * r1 / gmd) - 2)
+ + on2 * r2 * (ln(8 * r2 / gmd) - 2) + on3 * r3 * (ln(8 * r3 / gmd) - 2))}
.param lmutual={2 * (on1 * spiral_coaxial(r0, r1) + on2 * (spiral_coaxial(r0, r2) + spiral_coaxial(r1, r2))
+ + on3 * (spiral_coaxial(r0, r3) + spiral_coaxial(r1, r3) + spiral_coaxial(r2, r3)))}
.param lbody={lself + lmutual}
.param leadm={lead * 1e-6}
.param lbar={mu0 / (2 * circle) * leadm * (ln(2 * lead / (wu + leadthick)) + 0.50049 + (wu + leadthick) / (3 * lead))}
.param ratio={lead / spacing}
.param lpair={mu0 / (2 * circle) * leadm * (ln(ratio + sqrt(ratio * ratio + 1)) - sqrt(1 + 1 / (ratio * ratio)) + 1 / ratio)}
.param ltotal={lbody + 2 * (lbar - lpair)}

* ladders: shells of the equivalent round wire, scaled to the strip
.param f1=0.015 f2=0.04 f3=0.09 f4=0.18 f5=0.33 f6=0.6
.param c1={1 / (1 - pow(1 - f1, 2))}
.param c2={1 / (pow(1 - f1, 2) - pow(1 - f2, 2))}
.param c3={1 / (pow(1 - f2, 2) - pow(1 - f3, 2))}
.param c4={1 / (pow(1 - f3, 2) - pow(1 - f4, 2))}
.param c5={1 / (pow(1 - f4, 2) - pow(1 - f5, 2))}
.param c6={1 / (pow(1 - f5, 2) - pow(1 - f6, 2))}
.param c7={1 / pow(1 - f6, 2)}
.param m1={sqrt((1 + pow(1 - f1, 2)) / 2)}
.param m2={sqrt((pow(1 - f1, 2) + pow(1 - f2, 2)) / 2)}
.param m3={sqrt((pow(1 - f2, 2) + pow(1 - f3, 2)) / 2)}
.param m4={sqrt((pow(1 - f3, 2) + pow(1 - f4, 2)) / 2)}
.param m5={sqrt((pow(1 - f4, 2) + pow(1 - f5, 2)) / 2)}
.param m6={sqrt((pow(1 - f5, 2) + pow(1 - f6, 2)) / 2)}
.param m7={(1 - f6) / sqrt(2)}
.param g1={ln(m1 / m2)} g2={ln(m2 / m3)} g3={ln(m3 / m4)} g4={ln(m4 / m5)} g5={ln(m5 / m6)} g6={ln(m6 / m7)}
.param s1={pow(1 - f1, 4)} s2={pow(1 - f2, 4)} s3={pow(1 - f3, 4)} s4={pow(1 - f4, 4)} s5={pow(1 - f5, 4)} s6={pow(1 - f6, 4)}

.param crowd={1 + (n - 1) * proximity * ln(1 + wu / su)}
.param radius={4 * wu * thick2 * crowd / (circle * (wu + thick2))}
.param rbody={sheet2 * turnlength / wu}
.param lscale={mu0 * turnlength * 1e-6 * radius * radius / (2 * wu * thick2)}
.param radiusl={4 * wu * leadthick / (circle * (wu + leadthick))}
.param rlead={leadsheet * 2 * lead / wu}
.param lscalel={mu0 * 2 * leadm * radiusl * radiusl / (2 * wu * leadthick)}
.param internal={(lscale + lscalel) * (g1 * s1 + g2 * s2 + g3 * s3 + g4 * s4 + g5 * s5 + g6 * s6)}
.param lseries={ltotal - internal}
.param rvias={arrays * via2 / pow(max(viaside, 1), 2)}

* capacitance: underpass overlaps, oxide with fringe (Sakurai and Tamaru), substrate disc on a half-space
.param coverlap={3 * (n - 1) * wu * wu * overlap * 1e-18}
.param cband={eps0 * (epsr * 1.15 * band / height2 + fringe2 * 2.80 * pow(thick2 / height2, 0.222)) * bandlength * 1e-6}
.param cleads={eps0 * (epsr * 1.15 * (2 * wu + su) / leadheight + leadfringe * 2.80 * pow(leadthick / leadheight, 0.222)) * 31.0e-6}
.param coxide={branch * (cband + cleads)}
.param disc={area * outer * 1e-6}
.param rsub={rhosub / (4 * disc)}
.param csub={4 * eps0 * epsrsi * disc}


* series branch
lext p a {lseries}
rb1 a b {rbody * c1} tc1={tc2}
lb1 a b1 {lscale * g1}
rb2 b1 b {rbody * c2} tc1={tc2}
lb2 b1 b2 {lscale * g2}
rb3 b2 b {rbody * c3} tc1={tc2}
lb3 b2 b3 {lscale * g3}
rb4 b3 b {rbody * c4} tc1={tc2}
lb4 b3 b4 {lscale * g4}
rb5 b4 b {rbody * c5} tc1={tc2}
lb5 b4 b5 {lscale * g5}
rb6 b5 b {rbody * c6} tc1={tc2}
lb6 b5 b6 {lscale * g6}
rb7 b6 b {rbody * c7} tc1={tc2}
rl1 b c {rlead * c1} tc1={leadtc}
ll1 b l1 {lscalel * g1}
rl2 l1 c {rlead * c2} tc1={leadtc}
ll2 l1 l2 {lscalel * g2}
rl3 l2 c {rlead * c3} tc1={leadtc}
ll3 l2 l3 {lscalel * g3}
rl4 l3 c {rlead * c4} tc1={leadtc}
ll4 l3 l4 {lscalel * g4}
rl5 l4 c {rlead * c5} tc1={leadtc}
ll5 l4 l5 {lscalel * g5}
rl6 l5 c {rlead * c6} tc1={leadtc}
ll6 l5 l6 {lscalel * g6}
rl7 l6 c {rlead * c7} tc1={leadtc}
rvia c m {max(rvias, 1e-6)}
cbridge p m {coverlap}

* oxide and substrate at each end
cp p np {coxide / 2}
rp np sub {2 * rsub}
csp np sub {csub / 2}
cm m nm {coxide / 2}
rm nm sub {2 * rsub}
csm nm sub {csub / 2}
.ends inductor
