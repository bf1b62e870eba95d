spiral_ac testbench: two-port admittance of one spiral model, sub at ground
.include "{{model}}"

* p carries the ac drive, m is ac ground through a zero source that reads its current
vp p 0 dc 0 ac 1
vm m 0 dc 0
xdut p m 0 inductor w={{w}} s={{s}} d={{d}} nr_r={{nr_r}} branch={{branch}}

.temp {{temp}}

.control
ac lin 1 1g 1g
let y11 = -i(vp) / v(p)
let y21 = -i(vm) / v(p)
let y11_re_1g = real(y11)
let y11_im_1g = imag(y11)
let y21_re_1g = real(y21)
let y21_im_1g = imag(y21)
print y11_re_1g y11_im_1g y21_re_1g y21_im_1g

ac lin 1 24g 24g
let y11 = -i(vp) / v(p)
let y21 = -i(vm) / v(p)
let y11_re_24g = real(y11)
let y11_im_24g = imag(y11)
let y21_re_24g = real(y21)
let y21_im_24g = imag(y21)
print y11_re_24g y11_im_24g y21_re_24g y21_im_24g

ac lin 1 50g 50g
let y11 = -i(vp) / v(p)
let y21 = -i(vm) / v(p)
let y11_re_50g = real(y11)
let y11_im_50g = imag(y11)
let y21_re_50g = real(y21)
let y21_im_50g = imag(y21)
print y11_re_50g y11_im_50g y21_re_50g y21_im_50g
.endc

.end
