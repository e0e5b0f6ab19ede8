Design failures
===============

Each entry is a failure met while designing the channel, with its cause and the fix that was made.

Well junction diodes leaked 20 uS
---------------------------------

The first OTA schematic carried the p-well to deep n-well junction as the kit's diode ``sky130_fd_pr__diode_pw2nd_05v5`` inside the subcircuit. The skew bench then read about 2 uA into the p-well for each 0.1 V, linear in voltage and the same at every temperature, which no junction does. The diode named there is the n+ to p-well junction, and inside a subcircuit it gave the same false conductance after the change to ``model__parasitic__diode_pw2dn``. Both diodes were removed from the OTA. The well capacitances are carried as estimated loads in ``core_loads`` until core is drawn, and the junction current of the MOS sources and drains is taken from the transistor models, which give ad and as on every device.

Loop measure divided by zero at a gate
--------------------------------------

The common-mode loop is cut at the DDA inputs, which are gates. The current injection then sends no current into the amplifier side, and the current ratio of the double injection was a division by zero. The measure now forms the loop gain from the two injected current shares without dividing by the amplifier's share, which gives the voltage ratio alone when that share is zero.

Tone window of zero length
--------------------------

The tone measure took the window as periods divided by frequency, which Tcl evaluates as an integer division for integer arguments, so two periods at 40 Hz gave a window of zero. The unit tests with known amplitudes failed, and the division is now done in floating point.
