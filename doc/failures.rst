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

Gates short of the trip point at ss_cold
----------------------------------------

With the reset switches (nfet_01v8_lvt 0.42/0.5) in the OTA's p-well, the startup bench at ss_cold left the output common mode 91 mV from vdd/2 at 10 ms. With the electrodes at 0 V each gate starts near 0 V, and the switch, whose body sat on the p-well 0.05 to 0.25 V, had an on-resistance of about 1.3 Gohm, so the gates had climbed only to 0.21 V when the timer released. The DDA had by then driven the wells to their limit to meet them. Each switch now has a p-well of its own tied to its output side, which sits high while the gate is low at power-up and so forward-biases the switch. The gate reaches the trip point before release and the error at 10 ms is 0.7 mV at ss_cold. A body tied to rst was tried first. It turned the switch on well, but once rst fell the body junction pulled the gates towards 0 V and the operating point at tt sat 206 mV from vdd/2.

Differential loop below 0 dB at the lowest frequency
----------------------------------------------------

The loop_dm sweep starts at 0.01 Hz, below the high-pass corner, where the gate is held by the conductance of the reset switch's junction to the output. That path lies inside core and is not cut by the injection, so the loop gain falls to 0.5 there and rises through 0 dB near 0.08 Hz. The first loop measure required a loop gain above 0 dB at the lowest frequency and refused the run. The measure now takes the margin at every crossing of 0 dB, with the phase unwrapped from the lowest frequency, and reports the smallest.

Operating point lost with a small gmin
--------------------------------------

With gmin lowered to 1e-18 S so that the pseudo-resistors show their full resistance, the operating point at ss_cold settled on a false state, with the outputs 274 mV from vdd/2 and a negative OTA current, while the transients at the same corner were correct. The benches keep ngspice's default gmin, and the vocm_operating_point row guards the operating point at every corner.

DDA output split and offset
---------------------------

A PMOS current source over a diode split between vnw and vpw gave the stage after the split a gain of about 0.3 at ff_hot, because the p-well junction current flows through it. An NMOS diode alone as the split gave 0.33 V at ss and 0.19 V at ff, and a resistor alone pinned vnw at vdd at ff_hot once the junction current ran through it. The driver now sits on vnw, with a poly resistor and an NMOS diode in parallel as the split. A folded first stage put its input devices in triode at ff and gave 4 to 16 mV of offset, and was replaced by a PMOS mirror load at the driver's current density.

Pseudo-resistor and divider
---------------------------

A pseudo-resistor of LVT PMOS gave only 0.14 to 0.7 Gohm at ff_hot and was rebuilt from pfet_01v8, whose drain junction leakage sets the resistance. With the sources in the middle and a shared floating well the operating point did not converge at ff and ss, so each n-well sits at its outer end. A divider of four stacked devices passed only picoamps at ss_cold and did not settle, so vmid comes from two.

Reset timer
-----------

A timing stack of L = 100 devices failed with "could not find a valid modelname", since the LVT models stop at L = 20.2 um, so the current comes from 32 devices of L = 20 in series. With W = 0.42 those devices followed the W = 1 vbn diode poorly and the release time spread by a factor of 1.96 over the corners, and W = 1 brought it to 1.7. At ss_cold rst stayed low until vdd reached about 0.35 V, which two small capacitors (done to vss, rst to vdd) fixed.

Supply drift after start-up
---------------------------

Reset centres the gates for the supply at power-up only. The drift bench, which starts the channel at the other end of the supply range and moves the supply to the corner's value between 10 and 110 ms, left the output common mode 119 mV from vdd/2 at ff_hot, with the p-well at 0.38 V and the DDA at the end of its range. The reset block now restarts its timer when the output common mode stays outside a window of 34 to 52 mV either side of vmid for about 2 ms. In the same run it fires at 53, 77 and 104 ms and the error at 130 ms is 4.3 mV.

While the re-fire was built, a filter whose capacitor and current had been scaled together fired after 0.12 ms instead of about 2 ms, and a 16 to 1 PMOS divider now sets its current. A short-channel fill device leaked into the timing capacitor and moved the power-up release at ff_hot from 1.33 to 1.19 ms, which L = 4 and a switched source undid. During the drift run at ff_hot the fill device's supply node fell while it was still on, emptied the timing capacitor and cut the hold to 0.18 ms, which a snap on the filter node fixed.

Reset latches at the operating point
------------------------------------

After the re-fire was added, the ac bench at ff_hot read 15.9 dB and one cmrr sample at tt read 18.5 dB. Their operating points had put the reset block's timer and latches at a midway state with rst at 0.37 V, so the reset switches were partly on. The timer's capacitors are open at the operating point, and its latches have more than the one state that a power-up reaches. The ac, noise, cmrr and loop benches first gave the reset block's nodes a nodeset at that settled state. The block was then rebuilt so that it has one DC solution and needs no nodeset: the latch that remembered a re-fire became the capacitor ``armed``, which a stack of units always empties and only a common mode inside the window with no hold fills again, and the timer's and filter's trips became comparators against vmid. A first set-reset latch of NAND gates in its place still had three DC solutions and flipped on numerical noise in the transient. The benches now carry no nodeset, and each operating-point bench prints rst (rows rst_ac, rst_noise, rst_cmrr, rst_loop_dm, rst_loop_cm).

Reset detectors tripped at a fixed voltage
------------------------------------------

The window and overload detectors first ended in a logic inverter on the mirror output, which trips near vdd/2 whatever the mirror's diode voltage is. At ff_hot the mirror diode sat only 66 mV below vdd, under 3 UT, so at the trip the two mirror devices had drain voltages 170 mV apart and passed currents 1.2 times apart. The window then opened at 31.3 mV at ff_hot against 20.8 mV at ss_cold, and a 200 mV differential output did not fire at ff_hot. A PMOS second stage on a unit stack had been tried before the inverter, and leaked past its stack at ff_hot because its sink was far smaller than the mirror current. The second stage is now a PMOS of the mirror's size against a sink that carries the mirror diode's current at balance, so it trips where the output meets the diode voltage. The window then read 17.2 mV at ff_hot, 22.9 mV at tt and 28.7 mV at ss_cold in a DC sweep of the block, a run not kept in the project.

Re-fire window spread by the poly resistor
------------------------------------------

A window set only by a current from vbn through res_xhigh_po_0p35 follows the resistor, which ngspice gives 6.53 Mohm at 0 C, 5.68 Mohm at 27 C and 4.83 Mohm at 70 C for L = 770 (a DC run of the resistor alone, not kept in the project), so the window spread 1.67 times between ss_cold and ff_hot. About two thirds of the offset now come from a W ratio of 1.6 between the two sides of each pair, which grows with temperature as UT does, and one third from the resistor, which falls with it. ``benches/blocks/reset.sp`` reads the window at 22.7 to 23.3 mV at ss_cold (``signoff sim sweeps/design.toml reset --corner ss_cold``).

Lockout lost at fs
------------------

At fs, 0 C, 0.55 V the NAND that gates the common-mode trigger with ``armed`` trips near 0.4 V, not vdd/2. With ``armed`` emptied by 32 units in series, half the filter's current, it reached that trip point before the filter fired, so a common mode outside the window never fired at that crossing. ``armed`` is now emptied by 64 units, a quarter of the filter's current.

False solution of the poly resistor model
-----------------------------------------

In the reset block bench at ss_cold one step at the start of a hold jumped a window pair's source node from 0.12 V to 4.2 kV, where the kit's res_xhigh_po model, whose resistance has a negative voltage coefficient, turns negative. The block then sat in a false state drawing 6 uA for the rest of the run. With gear integration instead of trapezoidal the same run steps through the hold. The reset bench and the channel benches that run at gmin 1e-18 through a reset hold (startup, drift, recovery and swing) use gear integration.

DDA rebuilt for the difference-difference sense
-----------------------------------------------

The DDA of the first channel lost its operating point once vbn came from the weak-inversion units, and its single tail could not stay as the sense changed to two tailed pairs. A sink on vpw, as the first DDA had, could not keep its devices at 4 UT at ss_cold, and a PMOS load over a PMOS driver left no headroom at 0.55 V. The driver was then an NMOS on vnw, but with its pull-up set by the well divider its current followed the divider; it now has a 200 nA pull-up of its own, sixteen times the bias unit. With vpw taken at half of vnw, vnw sat at 0.532 V at ff_hot, short of the 0.584 V the trip point needs, and the split is now at three quarters. A 10 pF Miller capacitor left about 20 degrees of common-mode margin, and 56 pF with a 0.4 Mohm zero resistor now set the dominant pole (pm_common_mode row).

Gate-path measure
-----------------

The pseudo-resistor of pfet_01v8 was capped at ff_hot by the sidewall junction of its 1.8 V p+ diffusion, and is now a thick-oxide pfet_g5v0d10v5, whose sidewall leaks about 200 times less. At a shorter length its off channel leaked more than the junction, so it has the longest binned length, L = 20. In the gate-path bench, an operating point that failed to converge went on silently as ngspice's transient operating point and printed figures; the bench now stops instead. The gate current read from a source's branch was only good to about 1e-18 A, so it is read across 1e12 ohm sense resistors with 5 mV steps either side of the operating point.

Re-fire records never written
-----------------------------

The startup and drift benches named their reset records ``rst_$electrodes.txt`` and ``rst_$start.txt``. ngspice reads the dot as part of the variable's name, so both runs of each bench stopped with "electrodes.txt: no such variable" and the startup and startup_refires rows gave no value at ss_cold. The names are now written ``rst_{$electrodes}.txt`` and ``rst_{$start}.txt``.

Swing bench sized its step at zero supply
-----------------------------------------

The swing bench sizes its electrode step from the 40 Hz gain of an ac run, but its supply had no DC value, so that run saw 0 V and a gain near zero. The step then drove the outputs 600 mV apart, the fast restore fired, and the common mode was read at 24 mV of differential output at tt and 8.7 mV at ss_cold instead of 134 mV. The supply now has its DC value, the bench prints the gain it used, and it gives its figure only when the differential output is within 20% of 134 mV (130.9 to 134.4 mV over tt, ss_cold and ff_hot, ``signoff sim signoff/julvane.toml swing --corner NAME --samples 0``).

Re-fire count during the ramp
-----------------------------

At ff_hot, rst lagged half the supply for a moment during the 100 us power-up ramp and then rose again, and the re-fire measure took that dip for the release and the rest of the power-up hold for a re-fire. At tt a value of 4e-71 V at 0 V of supply did the same. The measure then left out the samples before the supply first reached 90% of its last value, with a unit test for each case. That rule failed on a drift record that starts at 0.55 V and ends at 0.65 V: the supply reached 90% of 0.65 V only at about 30 ms, after the release at 1.1 ms, so the measure saw no release and stopped with "the line never falls through half the supply" (ff_hot sample 11, ``signoff sim signoff/julvane.toml drift --corner ff_hot``). The threshold is now 90% of the lowest supply over the last nine tenths of the record, with unit tests of such a record with and without a rise after 130 ms.

Second common-mode loop through vmid
------------------------------------

At ss_cold the loop_cm bench gave -76.7 deg: the cut loop's phase rose through 180 deg near 2 Hz with 60 dB of gain. The cut at the DDA's sense inputs left a second loop closed: the outputs move the sources of the reset block's pairs, whose gates are on vmid, and vmid was also the DDA's reference. The coupling from the output common mode to vmid was -58 dB at 1 Hz, rising 20 dB a decade to -17 dB above 100 Hz (an ac run of the bias and reset blocks alone at ss_cold, not kept in the project), since the divider's 16 pA at ss_cold leaves vmid at gigaohms. Times a loop gain of up to 64 dB, that loop's gain passed 1 between about 1 Hz and 500 Hz, so the cut loop had right-half-plane poles. A capacitor on vmid cannot cure it in that band, where the coupling is set by the divider's resistance times the coupling capacitance (100 pF only moved the wrap from 2 to 1.6 Hz). With an ideal buffer between vmid and the reset block the same bench gave about 80 deg. The bias block now has a second divider, vcm, which only the DDA's reference gates see; vmid still serves the reset block and the next stage. The new divider is W=1 L=12, so the two draw 43.6 nA at ff_hot together, under the 0.05 uA budget (``signoff sim sweeps/design.toml bias --corner ff_hot``). A first try with both dividers at L=12 left the reset block's vmid 25 mV low at the release at ss_cold, and vmid keeps L=6. The pm_common_mode row now reads 81.1 deg at ss_cold and 88.1 deg at ff_hot (``signoff run signoff/julvane.toml``).

Last pump phase after the release
---------------------------------

At the release the ring oscillator ran on for up to a period after hold fell, and a last rising phase lifted a pump node by 0.4 V, which passed through the bootstrap's PMOS switch and put rst back at 0.5 V for 0.5 us (ss_cold sample 3, in a rerun of its startup deck with the records of the pump nodes added). The re-fire measure counted it in 4 of 30 mismatch samples at ff_hot and, once vmid had its own divider, in 2 of 30 at ss_cold. Both pump phases are now NOR gates with done, and neither can rise after the release. The startup and drift benches then count no re-fire in any of their 90 mismatch runs (``signoff run signoff/julvane.toml``).

False solutions at the taps of the well divider
-----------------------------------------------

With steps of at most 10 us, ff_hot mismatch samples 6 and 17 of the startup bench sat with vpw at 0.80 V during the hold, above the 0.65 V supply, and at -1.86 kV after the release; the channel then fired every 3.6 ms and ended 212 mV off. The same deck of sample 17 with steps of at most 0.5, 2 and 5 us released once at 1.398 ms and ended 0.10 mV off, and the startup bench was moved to steps of at most 2 us. A whole run at 2 us still had one such sample at tt (sample 28, 134 mV), and two drift runs at ff_hot (samples 7 and 9) ended 212 mV off with five fires each. In each, one step of about 20 ns put the DDA's divider taps, which the three series units of res_xhigh_po_0p35 between vpw and vss held, at thousands of volts, where the model's resistance turns negative (records of every node of the tt sample 28 and ff_hot sample 17 decks, not kept). The lower arm of the divider is now one resistor of L = 1500, three times R1, with no tap, and the two decks that failed now run through: tt sample 28 at 2 us ends 1.10 mV off at 10 ms, and ff_hot sample 17 at 10 us, whose old divider jumped at 1.19 ms, is 0.42 mV off at 1.7 ms, where that run stopped. The startup bench keeps steps of at most 2 us.

Pump charge passed to rst at the release
----------------------------------------

After the phase drivers were written with the script's nor2 procedure, the order of two equal NMOS devices in the netlist changed, and with it their mismatch draws. In the next CI run ff_hot startup sample 10 counted one re-fire: at the release rst fell to 0.04 V, rose to 0.55 V and fell again within 0.2 us. done rises over about a microsecond, so the phase gates still let the ring's last edge through, and a rising phase lifted pump2, which MPX2 passed to rst. Gating the phases with a sharpened copy of done (release, two inverters after it) moved the fault, and four of 30 ff_hot samples (3, 6, 17 and 20) now bounced. There the forced fall of the high phase pulled one pump node below vss, which turned on the other side's MPX while that pump still held its charge (rerun of the sample 3 deck with the pump nodes recorded, not kept). The pump nodes are now tied to rst, not to vss, by MNOFF1 and MNOFF2 on release, so the pump and rst empty together through MNRST and no charge is left to pass. All 30 ff_hot samples of the startup bench then release once, and rst rises by at most 16 mV after its fall in any of the 60 records (``signoff sim signoff/julvane.toml startup --corner ff_hot --samples 30``).

Poly resistors extracted as generic poly
----------------------------------------

The first script wrote ota.gds, dda.gds and core.gds from one run of Magic. LVS of core then found three res_generic_po where the schematic has res_xhigh_po, while the same resistors in dda.gds matched. Only the first GDS written in a run carried the urpm layer (79/20) of the resistor cells, whichever cell it was, and re-selecting the output style before each write did not bring it back. ``make layout`` now runs Magic once for each cell, and the three LVS items match.

RZ drawn as a serpentine
------------------------

RZ drawn as two 27 um segments of the generator's serpentine extracted as L = 55.33 um, against 54 um in the schematic, and failed LVS, since each bend adds length. RZ is one straight segment of 54 um. R1 and R2, with many segments, extract at 502.4 and 1505.0 um, inside the 1% that LVS allows.

CI time over its 30 minute target
---------------------------------

``.ci/run`` on a clean clone of c02835c took 37 min 21 s on 8 cores, against a target of 30 minutes. The run folders of that run give about 15,900 s of ngspice time: 8,640 s in the drift bench, 6,375 s in the startup bench and about 850 s in all the others, almost all of it in the 180 mismatch runs of the two rows over mismatch. A rerun of the startup deck at ff_hot with ``rusage`` took 39,493 Newton iterations for 7,158 steps of one 10 ms transient, 75% of the time in device loads. The reset block holds 323 of the channel's 377 devices, most of them the W=4 L=4 units of its current stacks, and each hold of its pump takes about 20,000 iterations. The drift run from 0.55 V at ff_hot holds four times, once at power-up and three times as the supply moves, which is the re-centring that the block is for.

Three attempts, none of which reaches 30 minutes:

- Steps of at most 10 us in the startup bench (``signoff sim signoff/julvane.toml startup --corner ff_hot --samples 30``) took 37.6 min of CPU against 43 min at 2 us, and samples 13 and 15 fell, rose and fell again within one step at the release, which counted as a re-fire. The bench keeps 2 us.
- Steps of at most 100 and 200 us in the drift bench, in place of 50 us, saved 3% and 7% on the ff_hot deck, since the steps are set by the holds and not by the limit. Trapezoidal integration saved 12% on the startup deck, but it is the method that once landed on a false solution of the poly resistor model. A larger iteration limit per step changed nothing, and looser tolerances would hide the picoampere currents the channel runs on. None of these was kept.
- At tt the drift bench's two starts, the other end of the range and 0.60 V, are the same run, and it now runs once. That saves about 1,000 s of the 15,900 s.

With the drawn core, the model bench and the second planted fault, ``.ci/run`` on a clean clone of 9af994d took 86 min 7 s, with two other ngspice runs sharing the machine at its start and end. The drift bench's ff_hot mismatch samples alone took 6 to 15 minutes each. The figure now stands in signoff/pending under ci_time. Fewer devices in the reset block's stacks, which the kit's length bins set, would be the remaining lever. Dropping mismatch samples would not count, since that would ease a row.

Model well loop at the fast corner
----------------------------------

The model's first gain probe ran at tt and ss_cold but stopped at ff_hot with a reset during the tone, where the model bench had measured gm at 266.5 uS. The model moves the trip point through the wells by an explicit update once a step, with a rate set at a third of the closed-loop bandwidth. At ff_hot that rate times the 1 us step, times the 1/beta by which a trip-point shift reaches the outputs, came to about 3 per step, so the common mode rang up until an output reached a rail and the overload fired. The rate is now held to 0.2 beta per step, which only slows the stand-in loop at fast corners, and the probe gives 19.596 dB at ff_hot against 19.595 dB on the extracted channel (``signoff sim signoff/julvane.toml model --corner tt,ss_cold,ff_hot`` on commit 7ba2ebe). ``make model-test`` runs the probe on a fast-corner set (``tests/cases/model_fast.params``) and requires it within 0.02 dB of the nodal solution of the same parameters.

False operating point at zero supply
------------------------------------

The first signoff run on the extracted core (``signoff run signoff/julvane.toml`` on commit 8442eb6) read 102 mV of common-mode error at 10 ms in ss_cold mismatch sample 22 of the startup bench, with rst stuck at 0.515 V and never released. A rerun of that deck with every node of the reset block recorded showed vbn at -0.58 V at t=0. The benches fed iref as an ideal 100 nA from vdd, which is at 0 V at t=0, and with gmin at 1e-18 the operating point landed on a false solution in which vbn sat below vss. vbn carries the gates of every current unit in the reset block, so it took 120 us to recharge from 100 nA, and in that time the timer's comparator, with no tail current, raised done while vmid was still low, released the reset once and then left rst at vdd with the pump and the timer stopped. The same deck without the project's start-up file (no hsa compatibility mode) found vbn at 0.365 V and released at 2.50 ms. Every bench that starts from a supply ramp now ramps iref with the supply, from 0 to 100 nA over the same 100 us, so the operating point at t=0 has no source at all and only the all-zero solution.

Dummies doubled the extracted well junctions
--------------------------------------------

The OTA's dummy units had gate, source and drain strapped together on vss (NMOS) and vdd (PMOS). Magic gives a terminal that is shorted to its gate a zero-length entry, and ext2spice then puts the whole diffusion of that node's type on it, so one NMOS dummy carried as = 86.3 um2 on vpw and one PMOS dummy as = 165.7 um2 on vnw, beside the areas that the same diffusion already carried on its own devices. Both wells are forward-biased against those rails, so the extracted core drew about twice the junction current of its drawing. The dummies are now strapped on metal1 to the tap ring of their own well, vpw for the NMOS and vnw for the PMOS, with gate, source, drain and body on one net. Their diffusion then lands on a junction whose ends are the same node, which carries no current.

The table gives the junction area of each well in um2, as the sum of as and ad of every MOS on that body, split by the net of the diffusion. The extracted figures are from ``build/extracted/core.spice`` written by ``signoff extract signoff/core.toml core`` on commits aa8970a (before) and f30cc2d (after). The drawn figures are the diffusion less poly of ``build/layout/ota.gds``, read in KLayout, which is 30 stripes of 0.29 by 11.5 um in the NMOS row and 30 of 0.29 by 17.25 um in the PMOS row.

+------+-----------+--------+-----------+--------+-----------+
| Well | Diffusion | Drawn  | Extracted | Drawn  | Extracted |
|      | on        | before | before    | after  | after     |
+======+===========+========+===========+========+===========+
| vpw  | vss       | 73.37  | 149.64    | 53.36  | 53.36     |
+------+-----------+--------+-----------+--------+-----------+
| vpw  | vpw       | 0      | 0         | 20.01  | 30.02     |
+------+-----------+--------+-----------+--------+-----------+
| vpw  | outa      | 13.34  | 13.34     | 13.34  | 13.34     |
+------+-----------+--------+-----------+--------+-----------+
| vnw  | vdd       | 110.06 | 260.78    | 80.04  | 80.04     |
+------+-----------+--------+-----------+--------+-----------+
| vnw  | vnw       | 0      | 0         | 30.02  | 82.14     |
+------+-----------+--------+-----------+--------+-----------+
| vnw  | outa      | 20.01  | 20.01     | 20.01  | 20.01     |
+------+-----------+--------+-----------+--------+-----------+

outb is the same as outa. The biased junctions (vss on vpw and vdd on vnw) now extract exactly as drawn. The lumped area now sits on the dummies' own net and still counts more than is drawn, on vnw also the 37.12 um2 of p+ diffusion of the DDA's 200 nA pull-up, whose drain is vnw, but a junction with both ends on one node has no effect.

The common-mode loop of the extracted core (loop_cm, ``benches/core/loop_cm.sp``) read as follows, before from ``signoff sim signoff/core.toml loop_cm --corner tt,ss_cold,ff_hot --samples 0`` on commit aa8970a, after from ``signoff run signoff/core.toml`` on commit f30cc2d.

+---------+-----------------+------------------+----------------+-----------------+
| Corner  | pm_deg before   | loop_low_db      | pm_deg after   | loop_low_db     |
|         |                 | before           |                | after           |
+=========+=================+==================+================+=================+
| tt      | 93.17           | 45.18            | 93.82          | 46.59           |
+---------+-----------------+------------------+----------------+-----------------+
| ss_cold | 84.17           | 38.13            | 84.46          | 43.00           |
+---------+-----------------+------------------+----------------+-----------------+
| ff_hot  | 86.16           | 19.44            | 88.15          | 27.27           |
+---------+-----------------+------------------+----------------+-----------------+

The low-end loop gain at ff_hot rose by 7.8 dB, since the forward-biased junctions that load the wells are now only the active devices'. The channel's own rows on the extracted core have not been rerun since this change.

Well check passed its own planted fault
---------------------------------------

The first summary line of ``tools/wellcheck.tcl`` on a clean netlist ended in "no floating well". The fault entry of the deleted deep n-well via asks for the text "floating well" from ``make wellcheck``, and signoff refused the entry because the clean copy printed it too. The summary now ends in "every well tied", and the fault is caught.

Model reset from typed thresholds
---------------------------------

The model's testbench passed copies of the model that never fired on the common mode, never set the lockout, never saw the common mode outside, or had no rail terms in the overload, because its one restore case, a 300 mV differential step, sets every trigger at once. The model started its power-on timer at 90% of the corner's own vdd, so with ff_hot parameters (vdd_v 0.65 V) on a 0.55 V supply it never released, and its thresholds and filter times were typed, the same at every corner. The model now reads every reset figure from the reset block bench, the power-on level from a slow ramp of the reset block, the inverters' own trip point at 0.55 and 0.65 V and the wells' reach from decks of the model bench. The testbench has a channel of its own for the triggers, one case for each, and ``make model-test`` requires it to stop on a deliberately broken copy of the model for each trigger, the rail terms, the lockout and an unknown rst.

Trigger checks timed from the step
----------------------------------

The first rail checks on the trigger channel read fires 2.21 and 2.20 ms after 0.2 V common-mode steps, against a t_restore_s of 2 ms and a margin of 0.2 ms. The model's inverter current saturates, so the outputs took about 0.2 ms to slew into the rail band, and the filter counted from there. Each trigger check now times the fire from the start of its own condition, which must have held for the filter time within two steps, and the rail checks read 1.999 ms.

Mains common mode at ff_hot
---------------------------

The mains_cm bench, with 30 mV peak of 50 Hz on both electrodes, fired the reset once at ff_hot, 11.9 ms after the power-up release, and its 40 Hz gain over the last 100 ms came out 0.71 dB under the .ac gain (``signoff sim signoff/julvane.toml mains_cm --corner ff_hot --samples 0`` on commit 5e49834). A rerun of that deck with the wells and the common mode recorded showed the n-well rising with the first mains crest after the release and stopping at 0.625 V from 12.5 ms, after which the output common mode ran out to 127 mV until the 2 ms filter fired at 13.2 ms. After that hold the common mode stayed between -7.4 and +9.4 mV. tt and ss_cold neither fire nor move the gain by more than 0.005 dB. The common-mode filter of at least a mains period and the later re-arm belong to the reset block, and both rows stay in the pending list until they hold at ff_hot.

vcm at the release
------------------

The DDA's reference vcm is 21.4 mV from vdd/2 when rst first falls at ss_cold, with the electrodes at 0 V and at vdd, against the 5 mV that the vcm_release rows allow (0.12 to 0.29 mV at tt and ff_hot, ``signoff sim signoff/julvane.toml startup startup_vdd --corner NAME --samples 0`` on commit 5e49834, one bench a run). The release at 2.48 ms does not wait for vcm. Settling vcm sooner or holding the release for it is work on the bias and reset blocks, and both rows stay in the pending list.

Measure past the end of the record
----------------------------------

The mains_cm deck checks that its record runs 100 ms past the release with a measure at that time. Run on a copy cut to 30 ms, the measure failed, but signoff took the run as valid and printed the re-fire row as met, because it voids a run only for a failed measure that other lines use. The deck now uses the measure's value in a further line, and the same cut copy then gives no value and fails the row.

Common-mode trigger in a swing mismatch sample
----------------------------------------------

Over 30 mismatch samples at tt the swing bench gave its figure in 29 (at most 13.8 mV, sample 6), and in sample 16 it printed "swing off target" with 0.23 mV of differential output at 45 ms (``signoff sim signoff/julvane.toml swing --corner tt --samples 30`` on commit 5e49834). A rerun of that sample's deck under signoff's start-up file, with the reset block's detector outputs recorded, showed the common mode at 7.9 mV before the step and 13.8 mV after it, the common-mode-high detector tripping at 30.4 ms and rst firing at 32.45 ms, after which the hold had recentred both outputs. The same deck without the start-up file (no hsa compatibility mode) did not fire and ended at 134 mV, so a rerun of a sample must use the start-up file that signoff writes (SPICE_USERINIT_DIR set to the run's spice folder). The window edge of that sample lies within the common mode that 134 mV of swing leaves, and the row stays in the pending list until the detectors' and the DDA's offsets leave it room.

Lockout that disarmed itself
----------------------------

The first common-mode trigger of the new reset emptied its arm timer whenever the common mode was outside the window. An error held from 20 to 60 ms in the reset bench then never fired at tt, since going outside also disarmed the trigger. The arm timer is now emptied during a hold, and while the common mode is outside only until the timer has run out, so a trigger once armed stays armed until the next hold.

LVT pmos mirror for a 0.1 nA current
------------------------------------

The common-mode filter and the arm timer first took their current from one 1 um finger of a 20-finger LVT pmos diode fed 2 nA. The reset bench gave a filter of 20.0 ms at tt and 24.1 ms at ss_cold, but 8.55 ms at ff_hot, with a hold of 10 us and two fires. An open LVT pmos of W=1 L=4 leaks 0.17 nA at ff_hot, so the diode sat 42 mV from vdd and the finger carried 0.42 nA. The finger also gave about a sixth of the diode's current, not a twentieth, at tt. No pmos serves at this level, since a regular-threshold one needs more than 0.55 V of gate drive at ss_cold. The filter current now comes from an R-2R ladder of W=4 L=16 nmos on vbn, which divide as resistors do because they share gate and body, and the count leg carries 1/64 of a device's current, about 66 pA. Two W=4 L=16 in series carry 2.02 to 2.11 nA over tt, ss_cold, ff_hot and the fs and sf corners, where the 8 units they replace carry 1.67 to 1.75 nA.

Leaky fill switches on the filter
---------------------------------

With the ladder in place the filter was 23.1 ms at tt and 23.0 ms at ss_cold but 33.3 ms at ff_hot, because two LVT pmos of W=0.42 L=8 in series, open, still pass 23 pA into count at ff_hot. A fill switch with its midpoint tied to vss when open then made it 17.2 ms, because the pmos next to count, with its gate at vdd and count near vdd, leaked 0.6 nA out of it at L=1. That pmos is now L=20, which leaks 11 pA at the top of the ramp and nothing below it, and the filter is 22.4 to 23.1 ms at the three corners. The same switch on the arm timer was made L=20 too and then failed the other way: at ss_cold a hold no longer filled arm, the trigger stayed armed after the release, and a held error fired twice. The arm timer keeps L=1 there, since its leakage only arms it a little early.

Filters that fired during the power-on hold
-------------------------------------------

Both timing capacitors start at 0 V at power-up, so the common-mode comparator saw count below vmid and held fire_n low until the fill had lifted it, which stretched the power-on hold at ss_cold from 2.26 to 3.20 ms and a re-fire hold from 0.97 to 2.72 ms. The comparator's output stage is now a nor with clear, so it fires only while count is counting, and armed_n is held high through every hold.

Pump droop at ff_hot
--------------------

The regulated pump held rst within 17 mV between top-ups at tt and ss_cold, but at ff_hot rst fell from 1.20 to 0.86 V between top-ups. With the ring stopped, one of the cross-coupled pmos has pump1 at 2 vdd on its gate and rst on its source, about 0.1 V of reverse drive, and at L=1 it passed about 0.3 nA of rst into the other pump node. Both are L=4 now, which left 0.19 V at ff_hot, most of it the overshoot of the stroke that passes the target. The pump capacitors were then halved to about 0.1 pF, and the droop at ff_hot is 0.11 V.

No model bin for long single devices
------------------------------------

A W=4 nmos of L=24 to 100 um has no model in the kit's combined library ("could not find a valid modelname"), though the bins of its parameter files reach 100 um. Long current sinks are built of W=4 L=16 devices in series, one for four of the W=4 L=4 units of vbn.

Over 30 mismatch samples at tt the swing bench gave its figure in 29 (at most 13.8 mV, sample 6), and in sample 16 it printed "swing off target" with 0.23 mV of differential output at 45 ms (``signoff sim signoff/julvane.toml swing --corner tt --samples 30`` on commit 5e49834). A rerun of that sample's deck under signoff's start-up file, with the reset block's detector outputs recorded, showed the common mode at 7.9 mV before the step and 13.8 mV after it, the common-mode-high detector tripping at 30.4 ms and rst firing at 32.45 ms, after which the hold had recentred both outputs. The same deck without the start-up file (no hsa compatibility mode) did not fire and ended at 134 mV, so a rerun of a sample must use the start-up file that signoff writes (SPICE_USERINIT_DIR set to the run's spice folder). The window edge of that sample lies within the common mode that 134 mV of swing leaves. At ff_hot samples 16 and 19 end in the same way (under 0.4 mV of differential output at 45 ms), and their decks were not rerun. All 30 samples at ss_cold give their figure (at most 16.8 mV). The row stays in the pending list until the detectors' and the DDA's offsets leave it room.

Truncated hold after a common-mode fire
---------------------------------------

A common-mode fire ended as soon as the hold began, since the hold itself disarms the trigger. The timer's capacitor was then filled only as long as the comparator took to see it pass vmid, and at ff_hot the hold that followed could be a few microseconds long. In drift_end at ff_hot, mismatch sample 6 (``signoff run signoff/julvane.toml`` on commit d4f4b30), such a fire disarmed the trigger without lifting rst, the common mode ran out to 122 mV and stayed there, locked out. A common-mode fire now also empties the restore filter's capacitor, so every hold is started by the restore fire, which lasts until the hold has refilled that capacitor and so until the timer's capacitor is full.

Re-fires just after the drift window
------------------------------------

With the common-mode filter at 22.4 to 23.1 ms, drift_end at ff_hot re-fired after 130 ms in two of its 30 mismatch samples (samples 5 and 15, at 130.7 and 130.2 ms, ``signoff sim signoff/julvane.toml drift_end --corner ff_hot --samples 30`` on commit 6f63aec), where the supply_drift_end_refires_mismatch row allows none. In both, the common mode had left the window for the last time near 108 ms, just before the supply stopped at 110 ms, so the fire came one filter time later. An earlier run of the same samples on commit d4f4b30 also ended one sample 122 mV off: a common-mode fire there ended as soon as the hold began, left CR barely above vmid, and the hold was too short to lift rst while the trigger disarmed; the fix is in the note on the truncated hold above. The count capacitor was then cut from 5.0 to 4.6 pF, which puts the filter at 20.8 to 21.4 ms, still longer than a mains period, and all 30 samples passed (worst 20.0 mV, sample 7, no re-fire). With the drift benches' steps then cut to 20 us, the clean-clone run of ``.ci/run`` on commit 619bf8a found sample 6 firing at 65.8, 95.7 and 131.2 ms: its common mode left the window as the supply stopped, and the fire came one filter time later. The row stays in the pending list, since a filter shorter than a mains period is not an option.

Pump ring stalled at fs and 70 C
--------------------------------

At the fs_hot_065 crossing (``make crossings`` on commit aa5c5e8) the power-on hold left rst at 0.16 V, so the gates were 270 mV from the outputs at the release, and the channel ended 263 mV off. The ring was enabled, but every node sat between 0.43 and 0.65 V and the phase inverter never switched: each stage's W=1 L=1 LVT pmos, close to its threshold at fs and 70 C, carried as much as the 12.5 nA unit that pulls the stage down, so the stages had no gain left. The ring's pmos are now L=4, and the ring swings rail to rail at that crossing.

Time step too small in a drift sample
-------------------------------------

The clean-clone run of ``.ci/run`` on commit 730cdf7 lost drift_end at ff_hot, mismatch sample 18: ngspice stopped at 52.9 ms with a time step too small on the electrode source's branch, at a reset hold, with steps of at most 50 us. The same deck with steps of at most 20 us runs through (7.49 mV at 130 ms), and both drift benches now take that step.
