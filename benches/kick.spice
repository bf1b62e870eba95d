kick testbench: lna_a at rest, a current step into each of its internal nodes named, and the ringing of each in an early and a late window
{{libraries}}

{{cells}}

* supply with EN tied to VDD, both ports in 50 ohm, RFIN at the pad's 0 V
vdd VDD 0 dc {{vdd}}
xdut RFIN VDD RFOUT VDD 0 lna_a
rfin RFIN 0 50
rfout RFOUT 0 50

.control
tran {{step}} {{stop}} 0 {{step}}

* windows as masks over the intervals between time points
let last = length(time) - 1
let before = time[0, last - 1]
let after = time[1, last]
let early = (before ge {{early_from}}) * (after le {{early_to}})
let late = (before ge {{late_from}}) * (after le {{late_to}})
let earlypoints = mean(early) * last
let latepoints = mean(late) * last
print earlypoints latepoints

* ringing, the travel in a window less the net change there
* rounding can leave it a hair below zero where the node moves one way only, so it is clipped at zero
{{measures}}
.endc

.end
