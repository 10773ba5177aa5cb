* pulse_charge: 10 uA for 200 us, 100 us gap, -10 uA for 199.9 us, 1 us edges
.include electrode.spice

* forced round, positive into EA
IROUND 0 drive PWL(0 0 1u 10u 200u 10u 201u 0 300u 0 301u -10u 499.9u -10u 500.9u 0)
VSENSE drive ea 0
XLOAD ea eb electrode
VRET eb 0 0

.control
set num_threads=1
tran 0.5u 600u 0 0.5u

* windows, and the charge bench's measurements
let t_split = 300e-6
let t_end = 600e-6
meas tran q_anodic integ i(vsense) from=0 to=$&t_split
meas tran q_net integ i(vsense) from=0 to=$&t_end
let t_split_us = 1e6 * t_split
let t_end_us = 1e6 * t_end
let q_anodic_pc = 1e12 * q_anodic
let q_net_fc = 1e15 * q_net
let imbalance_pct = 100 * q_net / q_anodic
print q_anodic_pc q_net_fc imbalance_pct t_split_us t_end_us
write charge.raw i(vsense)
.endc
.end
