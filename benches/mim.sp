* mim: each group's capacitance to BOT against its nominal multiple of the unit group

* bottom plates at the supply and driven, top plates and dummies held at ground
VBOT bot 0 dc {vdd} ac 1
VTA  ta  0 0
VTB  tb  0 0
VTC  tc  0 0
XSET ta tb tc bot 0 arr_mim_124

* overshoot capacitors' array
VHOLD hold 0 dc {vdd} ac 1
VTG   tg   0 0
VTH   th   0 0
XHOLD tg th hold 0 arr_mim_hold

.control
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let cap_a_ff = 1e15 * mag(i(vta)) / omega
let cap_b_ff = 1e15 * mag(i(vtb)) / omega
let cap_c_ff = 1e15 * mag(i(vtc)) / omega
let cap_g_ff = 1e15 * mag(i(vtg)) / omega
let cap_h_ff = 1e15 * mag(i(vth)) / omega
print cap_a_ff cap_b_ff cap_c_ff cap_g_ff cap_h_ff

* groups of 2 and 4 units against group a, and the two hold groups
let ratio_err_pct = 100 * (cap_b_ff / (2 * cap_a_ff) - 1)
print ratio_err_pct
let ratio_err_pct = 100 * (cap_c_ff / (4 * cap_a_ff) - 1)
print ratio_err_pct
let ratio_err_pct = 100 * (cap_h_ff / cap_g_ff - 1)
print ratio_err_pct
.endc
.end
