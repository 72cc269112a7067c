* The cells of bench lo_drive
* ossel_core, extracted by Magic
.subckt ossel_core RF LO IF
.ends
