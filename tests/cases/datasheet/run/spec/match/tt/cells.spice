* The cells of bench match
* ossel_core, extracted by Magic
.subckt ossel_core RF LO IF
.ends
