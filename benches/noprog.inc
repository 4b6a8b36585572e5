* Program inputs held low: included by the macro benches that never program.
vprog prog 0 0
vpa0 pa0 0 0
vpa1 pa1 0 0
vpwe pwe 0 0
vpd0 pdin0 0 0
vpd1 pdin1 0 0
vpd2 pdin2 0 0
vpd3 pdin3 0 0
vpd4 pdin4 0 0
vpd5 pdin5 0 0
vpd6 pdin6 0 0
vpd7 pdin7 0 0
