* dnl: DNL and INL at the electrode, the code stepped 0 to 31 in a transient

.include code_steps.inc
.include nodeset_code0.inc

.control
set numdgt = 12
* Backward Euler, as Gear of order 1: the trapezoidal rule rings at the long
* steps of a hold and left the held current up to 7e-3 LSB off its operating
* point. Only the settled currents are read, so a trtol of 50 and a largest
* step of 40 us, half a code, let the steps grow faster.
option method = gear maxord = 1 trtol = 50
tran 1n 2560u 0 40u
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
let shield_source_code0_v = v(xdut.top)[0]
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

* LSB at the electrode, the shield source at code 0, and the drift of the
* held current over the last 10 us of a code
let lsb_na = 1e9 * lsb
let shield_source_code0_v = {$run}.shield_source_code0_v
let settle_lsb = vecmax(abs(iout - early)) / lsb
print lsb_na shield_source_code0_v settle_lsb
.endc
.end
