Julvane ECG front-end channel
=============================

Julvane is one differential ECG channel for a wearable patch that runs straight from a single solar cell. It amplifies the electrode voltage by 19.6 dB from below 1 Hz to beyond 9 kHz, at 0.55 to 0.65 V and 0 to 70 C, on SKY130, and draws 2.4 uA at 0.60 V and 27 C with its 100 nA reference counted.

Each half is an inverter of LVT devices with a 22 pF MIM input capacitor and a 2 pF MIM feedback capacitor, so the midband gain is Cin/Cf reduced by the inverter's finite gain. Pseudo-resistors across Cf set the inverter at its trip point. A DDA compares the mean of the two outputs with mid-supply and moves both trip points through the wells, the NMOS p-well (over deep n-well) and the PMOS n-well driven in phase. A power-on timer holds a switch from each gate to its output for about 1 to 3 ms after a 100 us supply ramp; it does not wait for the supply to settle, so a slower ramp starts as described under Operating conditions. It fires again after about 2 ms of overload, and after about 21 ms of a lost common mode, longer than a mains period, once the common mode has stayed inside its window for 5 to 15 ms since the last release.

.. code-block:: text

          electrode                        channel
   inp --[1M || 4.7n]--+--| Cin 22p |--+--ga--[inverter a]--+-- outn --+-- 2 pF
                       |               +--| Cf 2p |---------+          |
                       |               +--[pseudores]-------+          |
                       |               +--[reset switch]----+          |
   inn --[1M || 4.7n]--+--| Cin 22p |--+--gb--[inverter b]--+-- outp --+-- 2 pF
                                       (same feedback network)         |
                          vpw (p-wells), vnw (n-wells) ^               |
                         vcm --> [ dda: (outp+outn)/2 against vcm ] <-+
   iref --> [ bias: mirror -> vbn, dividers -> vmid, vcm ]   [ reset: rst after power-up or a lost common mode ]

.. image:: core_layout.png
   :alt: layout of core, the OTA at the left and the DDA at the right

The core (the two inverters with their reset switches, and the DDA) is drawn in common centroid and occupies 50,552 um2.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - electrode inputs, AC coupled through Cin, any DC level within the supply
   * - outp, outn
     - output
     - differential output around vdd/2, outp from the half driven by inn
   * - iref
     - input
     - 100 nA reference current, sunk by the channel from a source on vdd
   * - vmid
     - output
     - mid-supply for the next stage, gate loads only
   * - vdd, vss
     - supply
     - 0.55 to 0.65 V, and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 0.55 V
     - 0.60 V
     - 0.65 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - iref, from vdd
     -
     - 100 nA
     -
   * - Electrode on each input
     -
     - 1 Mohm in parallel with 4.7 nF
     -
   * - Load on each output
     -
     - 2 pF
     -
   * - Supply ramp at power-up; slower ramps start as described below
     -
     - 100 us
     -
   * - 50 Hz common mode on both electrodes
     -
     -
     - 30 mV peak

The power-on hold is counted by a timer that does not wait for the supply to settle. After a 100 us ramp the channel's hold lasts about 1 to 3 ms, a rounded range: the startup bench prints it as t_release_ms at every corner, and the figures it printed in run A were not kept. The reset block alone, without the channel around it, holds 1.21 to 2.27 ms (run A). On a 10 ms ramp the reset block alone releases rst at 7.75 ms at tt (run G). The whole channel on a 10 ms ramp releases rst at 8.42 ms, with the supply at 0.51 V, at tt and settles with no further fire; at ff_hot it releases rst at 5.52 ms, with the supply at 0.36 V, then rst fires three more times, and the last release comes at 13.17 ms, 3.2 ms after the ramp has ended (run H). Slower ramps were not run.

Up to 30 mV peak of 50 Hz on both electrodes the reset never fires (mains_cm bench, run A). A larger common mode can fire it: with 100 mV peak at tt rst fires 10 times in 105 ms and the 40 Hz gain falls to 14.6 dB (run H). Amplitudes between 30 and 100 mV peak were not run.

Electrical characteristics
--------------------------

Every figure is taken at the three corners tt (tt, 0.60 V, 27 C), ss_cold (ss, 0.55 V, 0 C, resistors and capacitors high) and ff_hot (ff, 0.65 V, 70 C, resistors and capacitors low). Minimum and maximum are over those corners, typical is tt. The netlist column says whether core was extracted from its layout (capacitance only, the other blocks from their schematics) or every block came from its schematic, or whether the figure comes from the real-number model. The runs are listed below the table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 8 12 10

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Netlist
     - Run
   * - Differential gain at 40 Hz
     - 19.571
     - 19.571
     - 19.599
     - dB
     - extracted
     - A
   * - The same, schematic
     - 19.64
     - 19.67
     - 19.67
     - dB
     - schematic
     - D
   * - Gain from power-up, 2 mVpp at 40 Hz
     - 19.595
     - 19.595
     - 19.633
     - dB
     - extracted
     - A
   * - Gain of the model at 40 Hz
     - 19.571
     - 19.571
     - 19.597
     - dB
     - model
     - A
   * - Model against the extracted channel
     - 0.0006
     - 0.0006
     - 0.0026
     - dB
     - model, extracted
     - A
   * - 40 Hz gain with 30 mV peak of 50 Hz on both electrodes, against the .ac gain, gmin 1e-18
     - 0.004
     - 0.004
     - 0.168
     - dB
     - extracted
     - A
   * - Low-pass corner, -3 dB, default gmin
     - 9.59
     - 137
     - 912
     - kHz
     - extracted
     - A
   * - Gate-to-output resistance, gmin 1e-18
     - 5.08e11
     - 4.83e13
     - 1.68e15
     - ohm
     - extracted
     - A
   * - High-pass corner from the gate path, 1/(2 pi R (Cf + Cgd))
     - 0.041
     - 1.6
     - 172
     - mHz
     - extracted
     - A
   * - Input-referred noise, 1 to 200 Hz, .noise
     - 1.64
     - 1.64
     - 2.00
     - uVrms
     - extracted
     - A
   * - Input noise density at 1 Hz
     - 701
     - 821
     - 1027
     - nV/rtHz
     - extracted
     - A
   * - Input noise density at 100 Hz
     - 67.6
     - 67.6
     - 117
     - nV/rtHz
     - extracted
     - A
   * - CMRR at 50 Hz, worst of 30 mismatch samples at tt
     - 64.2
     - 
     - 
     - dB
     - extracted
     - A
   * - THD, 5 mVpp at 40 Hz, tt only
     - 
     - 0.0027
     - 
     - %
     - extracted
     - G
   * - Differential phase margin
     - 98.1
     - 98.2
     - 98.3
     - deg
     - extracted
     - A
   * - Common-mode phase margin
     - 78.5
     - 90.4
     - 90.4
     - deg
     - extracted
     - A
   * - Common-mode loop gain at 1 mHz
     - 27.1
     - 46.6
     - 46.6
     - dB
     - extracted
     - A
   * - Output common mode from vdd/2 at the operating point
     - 0.15
     - 0.15
     - 1.12
     - mV
     - extracted
     - A
   * - Output common mode from vdd/2, 10 ms after the supply ramp, gmin 1e-18
     - 0.16
     - 0.19
     - 0.93
     - mV
     - extracted
     - A
   * - The same, worst of 30 mismatch samples at each corner
     - 
     - 
     - 12.3
     - mV
     - extracted
     - A
   * - DDA reference vcm from vdd/2 at the power-on release, gmin 1e-18
     - 0.02
     - 0.02
     - 2.22
     - mV
     - extracted
     - A
   * - Output common mode at 134 mV of differential output, gmin 1e-18
     - 0.66
     - 1.07
     - 3.26
     - mV
     - extracted
     - A
   * - The same, worst of 30 mismatch samples at each corner
     - 
     - 
     - 17.6
     - mV
     - extracted
     - A
   * - Output common mode 20 ms after the supply moves across its range, gmin 1e-18
     - 0.08
     - 0.17
     - 3.77
     - mV
     - extracted
     - A
   * - The same, worst of 30 mismatch samples at each corner
     - 
     - 
     - 27.1
     - mV
     - extracted
     - A
   * - Reset hold after a 100 us supply ramp, reset block alone, gmin 1e-18
     - 1.21
     - 1.80
     - 2.27
     - ms
     - schematic
     - A
   * - rst during a hold, reset block alone
     - 0.93
     - 1.02
     - 1.02
     - V
     - schematic
     - A
   * - Common-mode error time that fires the reset, reset block alone
     - 20.75
     - 21.38
     - 21.38
     - ms
     - schematic
     - A
   * - Time inside the window after a release that arms the common-mode trigger, reset block alone
     - 4.7
     - 9.4
     - 14.8
     - ms
     - schematic
     - A
   * - Back to the linear range after a 300 mV electrode step, gmin 1e-18
     - 2.00
     - 2.00
     - 2.32
     - ms
     - extracted
     - A
   * - Supply current, iref included
     - 0.506
     - 2.45
     - 20.2
     - uA
     - extracted
     - A, C
   * - Supply power, iref included
     - 0.278
     - 1.47
     - 13.1
     - uW
     - extracted
     - A, C
   * - Inverter current, both halves, at the operating point
     - 0.124
     - 2.07
     - 18.0
     - uA
     - schematic
     - A
   * - Well-junction current as a share of the inverter current
     - 0.006
     - 0.006
     - 0.114
     - %
     - schematic
     - A
   * - Voltage left for the iref source
     - 185
     - 281
     - 391
     - mV
     - extracted
     - A

The inverter current and the well-junction share come from a copy of the OTA from its schematic in the ac bench, its gates tied to its outputs by the reset switches and its wells at the extracted channel's well voltages, since the extracted core counts the well junctions again. The supply current is the average power of the power bench over 10 ms once settled, divided by vdd. The power bench runs at tt and ff_hot in run A, and at ss_cold in run C.

The high-pass corner that an ordinary .ac run shows (0.12 to 0.31 Hz in run A) is the simulator's, because ngspice puts its default gmin of 1e-12 S across every junction, which outweighs the gate path's own conductance at tt and ss_cold. The corner above is taken from the gate-to-output resistance at gmin 1e-18. The kit's junction diodes carry no noise, so .noise leaves out the gate path's own noise. Taken as 4kT/R of the gate path, it adds about 1.97 uVrms over 1 to 200 Hz at ff_hot, where the path is lowest (gatepath bench, run A). The figure scales with the square root of the conductance, so at tt, with the 4.83e13 ohm of run A's model bench, it is about a tenth of that.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Netlist
   * - A
     - ``.ci/run`` on a clean clone of commit 619bf8a, whose ``make test`` runs ``signoff run signoff/julvane.toml``
     - core extracted from build/layout/core.gds (capacitance only), the other blocks from their schematics, and the model in Icarus with the parameters that the model bench measured
   * - B
     - ``signoff sim signoff/julvane.toml model --corner tt,ss_cold,ff_hot`` on commit 7ba2ebe, and the same on a copy with ``tests/faults/ota_length.patch`` applied
     - the same as A
   * - C
     - ``signoff sim signoff/julvane.toml power --corner ss_cold`` on commit 619bf8a
     - the same as A
   * - D
     - ``make plots`` (``sweeps/plots.toml``) on commit aa5c5e8, whose circuits differ from those of run A only in the pump ring's pmos (L=1 there, L=4 in A)
     - extracted as in A and, with ``--schematic``, every block from its schematic
   * - E
     - ``make crossings`` on the circuits of commit 328560c, those of run A
     - every block from its schematic
   * - F
     - ``make records`` with the parameters of run G's model bench
     - model
   * - G
     - ``signoff sim signoff/julvane.toml thd --corner tt`` and ``signoff sim signoff/julvane.toml model --corner tt`` on commit 6642777
     - the same as A
   * - H
     - ``signoff sim`` on commit c07ff10 of two copies of benches, not kept in the project: ``benches/startup.sp`` with its supply and iref ramps at 10 ms and its record at 40 ms, at tt and ff_hot, and ``benches/mains_cm.sp`` with 100 mV peak of 50 Hz, at tt
     - the same as A

Curves
------

.. image:: plots/gain.png
   :alt: differential gain against frequency at the three corners, extracted and schematic

Gain against frequency (run D). The extracted core reads 0.06 to 0.07 dB below the schematic in the band.

.. image:: plots/noise.png
   :alt: input-referred noise density at the three corners

Input-referred noise density (run D). At tt the model bench's fit (run B) puts the white floor at 30 nV/rtHz and the flicker density at 692 nV/rtHz at 1 Hz, so flicker noise sets the whole band.

.. image:: plots/loop_dm.png
   :alt: differential loop gain and phase at the three corners

.. image:: plots/loop_cm.png
   :alt: common-mode loop gain and phase at the three corners

Differential and common-mode loop gains (run D), by double injection at the inverter inputs and at the DDA's sense inputs.

.. image:: plots/startup.png
   :alt: outputs, common mode and rst from a 100 us supply ramp

Start-up from a 100 us supply ramp with both electrodes at 0 V (run D). During the hold rst is pumped to about 1.6 vdd and topped up whenever it droops below that, which at ff_hot shows as a sawtooth.

.. image:: plots/restore.png
   :alt: outputs and rst after a 300 mV differential electrode step

Fast restore after a 300 mV differential electrode step (run D). The outputs go to the rails, and about 2 ms later the reset fires, which brings them back to mid-supply, and holds for one timer period.

Well reach
----------

The inverters have no tail, so the output common mode is wherever their trip point is, and the wells are the only control. The well voltages at which the trip point sits at vdd/2 are below (ac bench, run A). At ss_cold and tt vpw sits at three quarters of vnw, the ratio of the DDA's well divider, and at ff_hot it sits lower, with the junctions of both wells passing 0.114% of the inverter current (schematic copy of the OTA, as in the table above).

.. list-table::
   :header-rows: 1

   * - Corner
     - vpw (V)
     - vnw (V)
     - vdd - vnw (V)
   * - ss_cold
     - 0.135
     - 0.180
     - 0.370
   * - tt
     - 0.232
     - 0.312
     - 0.288
   * - ff_hot
     - 0.264
     - 0.567
     - 0.083

At ff_hot the n-well sits 83 mV below vdd and the common-mode loop keeps 19.2 dB of gain at 1 mHz. At ff with 0.55 V it keeps 17.0 dB (run E).

The kit's sf and fs corners move the NMOS and PMOS thresholds in opposite directions, and the trip point then lies beyond what forward bias of the wells can correct. At the sf crossings the channel settles within 3.2 mV and amplifies by 19.63 to 19.77 dB, although sf at 0 C and 0.55 V sits 37.6 mV off at its operating point. At fs and 0 C the channel settles within 4.4 mV and amplifies by 19.59 and 19.73 dB. At fs and 70 C the DDA sits at the end of its range, the common mode stays 36.9 mV (0.65 V) and 46.6 mV (0.55 V) from vdd/2 with one and two re-fires, and the gain falls to 11.0 and 9.2 dB (run E, ``doc/crossings.rst``). These crossings lie outside the specification's corners and stay listed as open.

Model
-----

``model/julvane_channel.sv`` is the channel's real-number model for Icarus. Its parameters at each corner come from block simulations of the same netlist (run A): the MIM capacitors of the front end, the inverters' open-loop gain, transconductance and capacitances in the extracted core with the DDA on the wells, the gate-to-output resistance, the trip point at both supply ends, the wells' reach, and every threshold and time of the reset from the reset block bench and a slow supply ramp. The model agrees with the extracted channel's .ac gain at 40 Hz within 0.0026 dB at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel (dB)
     - Model (dB)
     - Inverter gain a0 (dB)
     - gm (uS)
     - Cp (fF)
   * - tt
     - 19.571
     - 19.571
     - 40.13
     - 46.1
     - 1998
   * - ss_cold
     - 19.599
     - 19.597
     - 40.00
     - 3.41
     - 1793
   * - ff_hot
     - 19.592
     - 19.589
     - 40.91
     - 299.5
     - 2375

On the netlists before the OTA's dummies were tied to their wells, with the inverters' channel length typed as 0.6 um in place of 2.6 um (the planted fault ``tests/faults/ota_length.patch``, run B), a0 falls to 28.8 to 29.5 dB, the extracted channel's gain to 17.50, 17.75 and 17.63 dB at tt, ss_cold and ff_hot, and the model's gain moves with it by 2.07, 1.85 and 1.97 dB from its run B values to 17.50, 17.74 and 17.63 dB, still within 0.006 dB of the channel.

The long records of ``doc/records.rst`` run on the model with the tt parameters of run G (run F). The model's distortion comes from its tanh transfer curve alone and reads 0.0015% at 5 mVpp, against 0.0027% from the transistors (run G), so the model is not a source of THD figures. Its input-referred noise over 1 to 200 Hz is 1.75 uVrms from a 10 s record and 1.65 uVrms from its densities, against 1.64 uVrms from .noise (run A). After a 300 mV electrode step it fires 1.89 ms later and releases 1.11 ms after that, where the transistors return to the linear range after 2.02 ms (run A).
