* ossel rawfile test case: RC low-pass, no kit models
* v(in) = 0.5 V DC, AC 1, SIN(0 1 1G) in the transient; R = 1k, C = 1p
V1 in 0 DC 0.5 AC 1 SIN(0 1 1G)
R1 in out 1k
C1 out 0 1p
.control
op
tran 100p 1n 0 50p
ac dec 2 1e8 1e10
set filetype=ascii
write rc_ascii.rawfile op1.all tran1.all ac1.all
set filetype=binary
write rc_binary.rawfile op1.all tran1.all ac1.all
.endc
.end
