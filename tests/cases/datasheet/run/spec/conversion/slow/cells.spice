* The cells of bench conversion
* ossel_core, extracted by Magic
.subckt ossel_core RF LO IF
.ends
