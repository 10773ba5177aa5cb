* ramp_dnl: a 1 uA ramp with code 10 raised by 0.25 uA, through the dnl bench's control lines
VCODE code 0 PWL(0 0 79.999u 0 80u 1 159.999u 1 160u 2 239.999u 2 240u 3 319.999u 3 320u 4 399.999u 4 400u 5 479.999u 5 480u 6 559.999u 6 560u 7 639.999u 7 640u 8 719.999u 8 720u 9 799.999u 9 800u 10 879.999u 10 880u 11 959.999u 11 960u 12 1039.999u 12 1040u 13 1119.999u 13 1120u 14 1199.999u 14 1200u 15 1279.999u 15 1280u 16 1359.999u 16 1360u 17 1439.999u 17 1440u 18 1519.999u 18 1520u 19 1599.999u 19 1600u 20 1679.999u 20 1680u 21 1759.999u 21 1760u 22 1839.999u 22 1840u 23 1919.999u 23 1920u 24 1999.999u 24 2000u 25 2079.999u 25 2080u 26 2159.999u 26 2160u 27 2239.999u 27 2240u 28 2319.999u 28 2320u 29 2399.999u 29 2400u 30 2479.999u 30 2480u 31 2559.999u 31)
VEDGE edge 0 1n
BOUT 0 out I = 1e-6 * V(code) + 0.25e-6 * (V(code) > 9.5) * (V(code) < 10.5)
VSENSE out 0 0

.control
set numdgt = 12
* Backward Euler, as Gear of order 1: the trapezoidal rule rings at the long
* steps of a hold and left the held current up to 7e-3 LSB off its operating
* point. Only the settled currents are read, so a trtol of 50 lets the steps
* grow faster.
option method = gear maxord = 1 trtol = 50
tran 1n 2560u 0 10u
let edge = v(edge)[0]

* held current at the last time point before each code's next edge, and at
* the last one 10 us before that
let held_code = vector(32)
let held_end = vector(32)
let held_early = vector(32)
let k = 0
while k < 32
  let last = mean(time le 80u * (k + 1) - edge + 1p) * length(time) - 1
  let early = mean(time le 80u * (k + 1) - edge - 10u + 1p) * length(time) - 1
  let held_end[k] = i(vsense)[$&last]
  let held_early[k] = i(vsense)[$&early]
  let k = k + 1
end
set run = $curplot

* the 32 whole codes
setplot new
let code = {$run}.held_code
let iout = {$run}.held_end
let early = {$run}.held_early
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

* LSB and the drift of the held current over the last 10 us of a code
let lsb_na = 1e9 * lsb
let settle_lsb = vecmax(abs(iout - early)) / lsb
print lsb_na settle_lsb
.endc
.end
