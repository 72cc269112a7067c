* a lead file in the form layout/leads.py writes, typed for the reader's tests
.param l_a1=2.5e-11
.param l_a2=2.5e-11
.param l_b1=0
.param l_port=1e-12
