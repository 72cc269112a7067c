IF_FREQUENCY = 1e9
PORT_OHMS = 50.0
# 30 dB below the specified -3 dBm input compression point
RF_DBM = -33.0
LO_DBM = 4.0
