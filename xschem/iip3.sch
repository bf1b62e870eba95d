v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -320 -20 -270 -20 {lab=SRC}
N -210 -20 -80 -20 {lab=RFIN}
N 80 -20 200 -20 {lab=RFOUT}
N -120 20 -80 20 {lab=VDD}
N -40 -100 -40 -70 {lab=VDD}
N -40 70 -40 100 {lab=0}
N -320 40 -320 80 {lab=TONE2}
N -320 140 -320 180 {lab=STEP1}
N -320 240 -320 280 {lab=STEP2}
N -320 340 -320 360 {lab=0}
N 200 40 200 60 {lab=0}
C {lna_a.sym} 0 0 0 0 {name=xdut}
C {vsource.sym} -320 10 0 0 {name=Vtone1 value="dc 0 sin(0 \{tone_lo\} 23.9g)" savecurrent=false}
C {vsource.sym} -320 110 0 0 {name=Vtone2 value="dc 0 sin(0 \{tone_lo\} 24.1g)" savecurrent=false}
C {vsource.sym} -320 210 0 0 {name=Vstep1 value="dc 0 sin(0 \{tone_step\} 23.9g 20n)" savecurrent=false}
C {vsource.sym} -320 310 0 0 {name=Vstep2 value="dc 0 sin(0 \{tone_step\} 24.1g 20n)" savecurrent=false}
C {res.sym} -240 -20 1 0 {name=Rsrc value=50 footprint=1206 device=resistor m=1}
C {res.sym} 200 10 0 0 {name=Rload value=50 footprint=1206 device=resistor m=1}
C {gnd.sym} -320 360 0 0 {name=l1 lab=0}
C {gnd.sym} 200 60 0 0 {name=l2 lab=0}
C {gnd.sym} -40 100 0 0 {name=l3 lab=0}
C {lab_pin.sym} -40 -100 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -120 20 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -140 -20 0 0 {name=l6 lab=RFIN}
C {lab_pin.sym} 140 -20 0 1 {name=l7 lab=RFOUT}
C {lab_pin.sym} -300 -20 0 1 {name=l8 lab=SRC}
C {code_shown.sym} 100 -620 0 0 {name=commands only_toplevel=true value="
Vvdd VDD 0 \{vdd\}
* two tones of equal available power from the 50 ohm source, 23.9 and 24.1 GHz, at the lower level until
* 20 ns and at the upper level after it. 20 ns holds 478 and 482 of their periods, so the added tones
* start in phase with the first.
.param pin_lo_dbm=-50 pin_hi_dbm=-40
.param tone_lo=\{sqrt(0.4 * pwr(10, pin_lo_dbm / 10))\}
.param tone_step=\{sqrt(0.4 * pwr(10, pin_hi_dbm / 10)) - tone_lo\}
* the levels as node voltages, for the control block
Vpin_lo pin_lo 0 \{pin_lo_dbm\}
Vpin_hi pin_hi 0 \{pin_hi_dbm\}
* IM3 of the lower level is about 80 dB under the tones; Newton's default reltol leaves errors near it
.options reltol=1e-4
.control
save v(RFOUT) v(pin_lo) v(pin_hi)
* the step is at most 0.5 ps, an 83rd of a period at 24 GHz, and linearize puts the output on a 2.5 ps grid
tran 2.5p 35n 9.99n 0.5p
linearize
* windows of 10 ns, 4000 points, from 10 ns (lower level, 10 ns after the start) and 25 ns (upper level,
* 5 ns after the step): every tone and product below is on a bin, 100 MHz apart. A window leaves out its
* end point, so the lower level's stops short of 20 ns, where the added tones start between two steps.
let period = 10n
let points = 4000
let starts = vector(2)
let starts[0] = 10n
let starts[1] = 25n
* output power into 50 ohm in dBm at 23.6 to 24.4 GHz for each level: 2f1-f2 at 23.7, f1 at 23.9,
* f2 at 24.1 and 2f2-f1 at 24.3 GHz; no odd-order product falls on 23.6, 23.8, 24.0, 24.2 or 24.4 GHz,
* which show the floor. The sums are the DFT of the window on those bins, what an FFT gives there.
let spectrum = vector(18)
let level = 0
while level lt 2
let start = starts[level]
let inside = (time gt start - 1p) * (time lt start + period - 1p)
let held = mean(inside) * length(time)
if abs(held - points) gt 0.5
echo Error: a window holds $&held points of the linearized grid where 4000 are asked
end
let window = inside * v(RFOUT)
let bin = 0
while bin lt 9
let phase = 2 * pi * (236 + bin) * (time - start) / period
let part_re = 2 * mean(window * cos(phase)) * length(time) / points
let part_im = 2 * mean(window * sin(phase)) * length(time) / points
let spectrum[9 * level + bin] = 10 * log10((part_re * part_re + part_im * part_im) / 100 / 1m + 1e-30)
let bin = bin + 1
end
let level = level + 1
end
* the larger IM3 product at each level with the tone beside it, and the floor
let pin = vector(2)
let pin[0] = v(pin_lo)[0]
let pin[1] = v(pin_hi)[0]
let pim3 = vector(2)
let pfund = vector(2)
let floors = vector(2)
let level = 0
while level lt 2
let base = 9 * level
if spectrum[base + 1] ge spectrum[base + 7]
let pim3[level] = spectrum[base + 1]
let pfund[level] = spectrum[base + 3]
else
let pim3[level] = spectrum[base + 7]
let pfund[level] = spectrum[base + 5]
end
let floors[level] = spectrum[base]
let bin = 2
while bin lt 9
if spectrum[base + bin] gt floors[level]
let floors[level] = spectrum[base + bin]
end
let bin = bin + 2
end
let level = level + 1
end
let iip3 = pin + (pfund - pim3) / 2
* the gain of the two tones' mean output power, for the record and the compression they show
let gain_lo_db = (spectrum[3] + spectrum[5]) / 2 - pin[0]
let gain_hi_db = (spectrum[12] + spectrum[14]) / 2 - pin[1]
let pim3_lo_dbm = pim3[0]
let pim3_hi_dbm = pim3[1]
let floor_lo_dbm = floors[0]
let floor_hi_dbm = floors[1]
let iip3_lo_dbm = iip3[0]
let iip3_hi_dbm = iip3[1]
let im3_slope = (pim3[1] - pim3[0]) / (pin[1] - pin[0])
let spread_db = abs(iip3[1] - iip3[0])
let margin_db = vecmin(pim3 - floors)
print gain_lo_db gain_hi_db pim3_lo_dbm pim3_hi_dbm floor_lo_dbm floor_hi_dbm iip3_lo_dbm iip3_hi_dbm im3_slope spread_db margin_db
* a level outside the weak-signal region or at the floor gives no figure
let refused = 0
if spread_db gt 1
echo Error: the two levels give IIP3 $&iip3_lo_dbm and $&iip3_hi_dbm dBm so they disagree by more than 1 dB
let refused = 1
end
if abs(im3_slope - 3) gt 0.3
echo Error: IM3 rises by $&im3_slope dB/dB between the levels where 3 within 0.3 is asked
let refused = 1
end
if margin_db lt 20
echo Error: IM3 stands $&margin_db dB above the floor where 20 dB is asked
let refused = 1
end
if refused eq 0
let iip3_dbm = vecmin(iip3)
print iip3_dbm
end
.endc
"}
