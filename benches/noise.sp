* noise: electrode current noise at code 31, 10 Hz to 10 kHz

.param iref = 0.5u

* supplies and an ideal, noiseless reference
VDDL vddl 0 {vdd}
VDDH vddh 0 {vddh}
IREF 0 iref dc {iref} ac 1

* every thermometer line high
VT t 0 {vdd}
* bridge held in the anodic phase: PA and NB closed
VON on 0 {vdd}
XDUT vddl vddh 0 iref t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t on 0 0 on 0 ea eb stim_core

* load: RS alone, returned through NB; the sense turns the electrode
* current into a voltage, 1 V per A, in the bench only
VSENSE ea ers 0
RS ers eb 4.7k
HSENSE sense 0 VSENSE 1

* test current across the closed bottom switch NB, off during .noise: the
* share of it that reaches the electrode, squared and integrated over the
* band, and the voltage it raises give NB's hand thermal noise
INBT eb 0 dc 0 ac 0

* start of the operating point
.include nodeset_code31.inc
.control
set numdgt = 12
set sqrnoise
noise v(sense) IREF dec 20 10 10k 1
write noise.raw
let irms_na = 1e9 * sqrt(onoise_total)
print irms_na
alter @iref[acmag] = 0
alter @inbt[acmag] = 1
ac dec 20 10 10k
let nb_share = mag(i(vsense)) * mag(i(vsense))
meas ac nb_band integ nb_share from = 10 to = 10k
let nb_gain2_hz = nb_band
let nb_gds_ms = 1e3 / mag(v(eb)[0])
print nb_gain2_hz nb_gds_ms
.endc
.end
