.subckt ossel_coil A B l=1n f=0
* q = 10 at 1 GHz from the series resistance
lcoil A MID {l}
rseries MID B {6.2832e9*l/10}

* q = 10 at the frequency it carries from the parallel one; IF coils have f = 0
.if (f > 0)
rparallel A B {62.832*f*l}
.endif
.ends ossel_coil
