* two line coils shortened by their drawn leads, one coil with no leads, typed for the reader's tests
xla A1 A2 ossel_coil l=0.2000n f={frf} $ 0.250 nH less 25.00 + 25.00 pH of drawn leads (l_a1, l_a2)
xlb B1 VSS ossel_coil l=1.5000n f={flo} $ 1.5 nH less 0.00 pH of drawn leads (l_b1)
xlc C1 VSS ossel_coil l=9.5n
