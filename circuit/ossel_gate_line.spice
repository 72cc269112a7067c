.subckt ossel_gate_line RF G1 G4 VB VSS
* dc block, bottom plates on g1
xcdcb1 RF G1 cap_cmim w=30u l=30u $ three units, 4.05 pF: 7.3 ohm at 6 GHz at cap bcs
xcdcb2 RF G1 cap_cmim w=30u l=30u $ bottom plates on G1, counted in its 138 fF shunt, none on the RF port
xcdcb3 RF G1 cap_cmim w=30u l=30u

* termination and bias feed
xrterm G4 GT VSS rppd w=5u l=0.63u b=0 $ 50 ohm at 6 GHz at tt with both heads, their extracted contacts and the G4 padding counted
xcbyp1 GT VSS cap_cmim w=30u l=30u $ five units, 6.75 pF: above 5 pF at cap bcs; bottom plates on VSS
xcbyp2 GT VSS cap_cmim w=30u l=30u
xcbyp3 GT VSS cap_cmim w=30u l=30u
xcbyp4 GT VSS cap_cmim w=30u l=30u
xcbyp5 GT VSS cap_cmim w=30u l=30u
xrfeed VB GT VSS rppd w=0.5u l=20u b=0 $ 10 kohm keeps the bias generator off the RF termination

* g4 padding
xpg4 G4 VSS cap_cmim w=3.9u l=3.9u $ 23 fF: with the G4 wiring it matches the load of Cdcb's bottom plates on G1, so one end cell serves both ends
.ends ossel_gate_line
