* noise: electrode current noise at code 31, 10 Hz to 10 kHz

.param iref = 0.5u

* supplies and an ideal, noiseless reference
VDDL vddl 0 {vdd}
VDDH vddh 0 {vddh}
IREF 0 iref dc {iref} ac 1

* every thermometer line high
VT t 0 {vdd}
XDUT vddl vddh 0 iref t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t t ea eb stim_core

* load: RS alone, returned to VSS until the bridge exists; the sense turns
* the electrode current into a voltage, 1 V per A, in the bench only
VSENSE ea ers 0
RS ers eb 4.7k
VRET eb 0 0
HSENSE sense 0 VSENSE 1

.control
set numdgt = 12
set sqrnoise
noise v(sense) IREF dec 20 10 10k 1
write noise.raw
let irms_na = 1e9 * sqrt(onoise_total)
print irms_na
.endc
.end
