.subckt ossel_drain_line LO HPI D1 D4 HPT VSS
* input high-pass, coil at HPI outside the core, bottom plates on HPI
xhic1 LO HPI cap_cmim w=19.1u l=19.1u $ 0.55 pF, with 1.83 nH and xhic2 the least LO loss over cap corners (design/runs.py sections)
xhic2 D1 HPI cap_cmim w=17.35u l=17.35u $ 0.45 pF: 300 ohm into the section at 1 GHz at cap wcs with the extracted plates; top plate on D1, whose 35 fF shunt has no room for a bottom plate

* termination high-pass, coil at HPT outside the core, bottom plates on HPT
xhtc2 D4 HPT cap_cmim w=17.35u l=17.35u $ mirror of the input section
xhtc1 LTM HPT cap_cmim w=19.1u l=19.1u $ as xhic1, so the LO sees the same section leaving the line
xrlt LTM VSS VSS rppd w=5u l=0.61u b=0 $ 50 ohm with both heads and their extracted contacts counted, drawn as Rterm
.ends ossel_drain_line
