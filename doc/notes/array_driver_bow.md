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
