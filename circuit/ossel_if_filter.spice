.subckt ossel_if_filter IFM IFO IF VSS
* shunt capacitor, resonates with Lifdc at 1 GHz
xcif1 IFM VSS cap_cmim w=30u l=30u $ two units, 2.7 pF against 9.5 nH; bottom plates on VSS
xcif2 IFM VSS cap_cmim w=30u l=30u

* output coupling, in series resonance with Lif1 and Lif2 at 1 GHz
xcifo1 IF IFO cap_cmim w=30u l=30u $ three units, 4.05 pF against 7 nH; bottom plates on IFO, where Lif2 absorbs them, none on the IF port
xcifo2 IF IFO cap_cmim w=30u l=30u
xcifo3 IF IFO cap_cmim w=30u l=30u
.ends ossel_if_filter
