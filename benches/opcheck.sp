* opcheck: held currents of the code steps against fresh operating points at codes 1, 16 and 31

.include code_steps.inc
.include nodeset_code0.inc

.control
set numdgt = 12
* the dnl bench's integration and steps
option method = gear maxord = 1 trtol = 50
tran 1n 2560u 0 40u
let edge = v(edge)[0]

* held current at the last time point before each code's next edge
foreach code 0 1 16 31
  let last = mean(time le 80u * ($code + 1) - edge + 1p) * length(time) - 1
  let held_code$code = i(vsense)[$&last]
end
let lsb_amps = (held_code31 - held_code0) / 31
print lsb_amps held_code1 held_code16 held_code31

* each code again from a fresh operating point
foreach code 1 16 31
  alter VSHIFT dc = $code
  op
  let op_code$code = i(vsense)
  print op_code$code
end

* codes 31 and 0, the sources of the nodesets
write code31.raw all
alter VSHIFT dc = 0
op
write code0.raw all
.endc
.end
