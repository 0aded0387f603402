=====================================
Suivet design notes
=====================================

1. Design failures
==================

Each failure met while the first circuit was built is listed with its cause
and its fix. Figures are from the schematic at tt (1.8 V, 27 °C) unless a
corner is named.

1.1 Bias loop unstable with the capacitor on vbp
------------------------------------------------

A pfet_01v8 capacitor from vbp to vdd, as first planned, gave a bias-loop
phase margin of −16° (unity gain at 202 kHz), and the source did not settle.
In this source vbp is the gate of a diode-connected PMOS, a low-impedance
node, and the capacitor there only lowers the second pole. The high-impedance
node of the loop is the gate of the clamp device, as in the dominant pole of
"Resistorless low-power temperature-stable voltage reference", section III-A.
The capacitor was moved to the clamp gate (loop_sense): an nfet_01v8 with its
body on vss and its gate near 1.0 V, inverted at every corner. The margin is
66° at tt. The planted fault of the project moves this capacitor back to vbp.

1.2 Follower gm2 below 50 uS
----------------------------

The output PMOS of suivet_buffer at 2 uA gives 35.5 uS at tt (32 to 41 uS
over the corners), against the rule of at least 50 uS. In this kit the
pfet_01v8 gm/Id flattens at about 17.5 /V in weak inversion (a slope factor
near 2.2), so 50 uS needs about 2.9 uA. The phase margin was recovered instead
with a triode nfet_01v8_lvt of about 2.3/gm2 in series with the 1.8 pF Miller
capacitor, which moves the zero into the left half plane. The ratio gm2/gm1 is
8.8. The rule stays missed in the first cut; the planned fix is an output stage
of about 3 uA, which keeps the total supply current near 6.6 uA.

1.3 Follower current over its line
----------------------------------

The follower draws 2.635 uA against 2.6 uA, because its L = 2 mirrors carry
more than their ratio at the higher drain voltage of the output sink. The
planned fix is longer mirror devices or a sink scaled down by about 2.5 %.

1.4 Follower offset under mismatch
----------------------------------

Four fixed-seed mismatch samples of the follower alone gave offsets of −1.1,
+2.6, −0.66 and +0.59 mV, against 0.09 mV systematic. The offset shifts VREF
directly and is taken out by the trim only as far as it is constant over
temperature. The planned fix is a larger mirror load and input pair, traded
against the mirror pole.

1.5 Output noise of the bias source
-----------------------------------

The first bias source had a relative current noise of 665 ppm rms from 0.1 to
10 Hz, and the whole reference gave 54.4 uVrms (worst code) against the limit
of 50 uVrms. The per-device breakdown of the .noise run put 49 uVrms of it in
the bias core (the core mirror legs XMP1 and XMP2 alone 31 and 25 uVrms),
because VREF moves with ln(I_B) through the moderate-inversion fb device.

1.6 Probe files lost in the stability testbench
-----------------------------------------------

ngspice read a file name such as stability_op_$code.txt as the variable
"code.txt", since control-language variable names may hold dots, and every
write failed. The file names now end with the variable.
