* resistors_noise: two resistors into a current sense of 1 V/A, 10 Hz to 10 kHz
VSRC in 0 DC 0 AC 1
R1 in x 10k
R2 in x 40k
VSENSE x 0 0
HSENSE sense 0 VSENSE 1

.control
set sqrnoise
noise v(sense) VSRC dec 10 10 10k 1
write noise.raw
let irms_na = sqrt(onoise_total) * 1e9
print irms_na
.endc
.end
