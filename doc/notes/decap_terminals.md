# Decoupling gate and drain were swapped

The first decap_grid netlist passed the device's pins in the order gate,
drain instead of drain, gate. Each MOS capacitor then held its gate at vss
and its drain at vdd, so it sat in depletion and gave 3 fF in place of about
0.19 pF. The whole bank measured 4.4 pF in an AC run instead of about 300 pF.

It showed first as a bow in the array's output. With almost no decoupling,
vdd and vss rang by several hundred millivolts at every LO edge, the plates
of the disabled cells followed vss, and the output per enabled cell grew by
about 5% from code 8 to code 63.

Fix: the drain, source and body are on vss and the gate is on vdd. An AC run
of the block now reads 300 pF below 1 GHz with 0.054 ohm in series.
