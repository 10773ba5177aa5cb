* ramp_dnl: a 1 uA ramp with code 10 raised by 0.25 uA, through the dnl bench's control lines
VCODE code 0 0
BOUT 0 out I = 1e-6 * V(code) + 0.25e-6 * (V(code) > 9.5) * (V(code) < 10.5)
VSENSE out 0 0

.control
set numdgt = 12
dc VCODE 0 31 0.5
let isweep = i(vsense)
set sweep = $curplot

* the 32 whole codes, in a plot of their own
setplot new
let code = vector(32)
let iout = vector(32)
let k = 0
while k < 32
  let index = 2 * k
  let iout[k] = {$sweep}.isweep[index]
  let k = k + 1
end
write dnl.raw code iout

* end-point LSB and DNL
let lsb = (iout[31] - iout[0]) / 31
let dnl = (iout[1,31] - iout[0,30]) / lsb - 1
let dnl_max_lsb = vecmax(dnl)
let dnl_min_lsb = vecmin(dnl)

* INL against the least-squares line
let slope = mean((code - mean(code)) * (iout - mean(iout))) / mean((code - mean(code)) ^ 2)
let fit = mean(iout) + slope * (code - mean(code))
let inl = (iout - fit) / slope
let inl_max_lsb = vecmax(inl)
let inl_min_lsb = vecmin(inl)
print dnl_max_lsb dnl_min_lsb inl_max_lsb inl_min_lsb
.endc
.end
