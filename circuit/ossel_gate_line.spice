.subckt ossel_gate_line RF G1 G4 VB VSS
* dc block
xcdcb1 RF G1 cap_cmim w=30u l=30u $ three units, 4.05 pF: 7.3 ohm at 6 GHz at cap bcs
xcdcb2 RF G1 cap_cmim w=30u l=30u
xcdcb3 RF G1 cap_cmim w=30u l=30u

* termination and bias feed
xrterm G4 GT VSS rppd w=5u l=0.69u b=0 $ 50 ohm with both heads counted
xcbyp1 GT VSS cap_cmim w=30u l=30u $ five units, 6.75 pF: above 5 pF at cap bcs
xcbyp2 GT VSS cap_cmim w=30u l=30u
xcbyp3 GT VSS cap_cmim w=30u l=30u
xcbyp4 GT VSS cap_cmim w=30u l=30u
xcbyp5 GT VSS cap_cmim w=30u l=30u
xrfeed VB GT VSS rppd w=0.5u l=20u b=0 $ 10 kohm keeps the bias generator off the RF termination

* wire load
xwrf RF VSS cparasitic c=4f
xwg1 G1 VSS cparasitic c=2f
xwg4 G4 VSS cparasitic c=2f
xwgt GT VSS cparasitic c=4f
.ends ossel_gate_line
