.subckt ossel_if_filter IFM IFO IF VSS
* shunt capacitor, resonates with Lifdc at 1 GHz
xcif1 IFM VSS cap_cmim w=30u l=30u $ two units, 2.7 pF against 9.5 nH
xcif2 IFM VSS cap_cmim w=30u l=30u

* output coupling, in series resonance with Lif1 and Lif2 at 1 GHz
xcifo1 IFO IF cap_cmim w=30u l=30u $ three units, 4.05 pF against 7 nH
xcifo2 IFO IF cap_cmim w=30u l=30u
xcifo3 IFO IF cap_cmim w=30u l=30u

* wire load
xwifm IFM VSS cparasitic c=4f
xwifo IFO VSS cparasitic c=4f
xwif IF VSS cparasitic c=3f
.ends ossel_if_filter
