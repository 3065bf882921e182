# Weak plate drivers bowed the array

The first unit cell had a last stage of nfet 1.0 um and pfet 2.5 um. At
tt these measure 845 ohm and 1410 ohm, against the 500 ohm of the plan, so
the plate's RC was about 0.2 rad at the LO. The enabled cells' edges and the
kicks that they give the disabled plates then depend on how many cells
share the top plate, and the output per code of an array-only run (stiff
supply, ideal LO on the leaves) rose by 1.1% from code 8 to code 32 and fell
back by 0.5% at code 63.

In the whole circuit this bow was as large as the supply droop at full code.
The trim fitted it in the current tap, its full-code term cancelled the
droop, and the trim refused the capture (`droop at full code -0.00312 is
not positive`, tt and all five mismatch samples).

Fix: the last stage is nfet 1.7 um and pfet 7.0 um, about 500 ohm either way,
and the driver steps up by about 3 a stage. The same array-only run now gives
0.4% from code 8 to code 32 and 0.6% to code 63, with no bow. The trim's
normalisation was changed as well (see the trim normalisation note), because
an expansion of that size still cancels most of the full-code droop.

## Large-signal strength

The plate swings rail to rail, so the linear-region figure above says
little about its edges. At 0.75 vdd over the saturated current the 1.7 um
nfet measured 1.62 kohm against the 7.0 um pfet's 1.01 kohm, and the falling
plate edge was the slower one. The nfet is now 2.7 um: a one-off DC run at
tt gives 1.06 kohm for it and 1.11 kohm for the pfet. The half and quarter
cells scale it to 1.35 and 0.68 um. With this driver the trimmed INL was
0.15 LSB at tt on the schematic array and 0.30 and 0.39 LSB at slow and
fast on the extracted array (results table of the README). The
array_staircase bench (stiff rail, no trim) gave 0.07 LSB at tt on the
schematic array with its estimated wire loads.
