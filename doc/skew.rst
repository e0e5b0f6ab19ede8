Trip point skew and the well range
==================================

The inverters have no tail, so the output common mode is wherever their trip point is. The kit moves the LVT thresholds unevenly between corners, and the wells are the only control. The skew of the chosen inverter (nfet_01v8_lvt 160/1.5 and pfet_01v8_lvt 240/1.5, eight fingers each) was therefore measured before the DDA was sized, with ``benches/blocks/skew.sp``. The bench closes the reset switches of the OTA, so each inverter sits at its own trip point, and steps the p-well from 0 to 0.4 V above vss and the n-well from vdd down to 0.4 V below vdd. The tables in ``doc/skew_table.rst`` are written by ``make skew-table``, which runs ``signoff sim sweeps/design.toml skew --corner NAME`` at every corner of ``sweeps/design.toml``. The crossings sf and fs run at 0.60 V.

Moving both wells up by 0.1 V lowers the trip point by about 25 mV at tt (a lever of 0.25), and each well contributes about half. The p-well junction current at 70 C is about 3 nA at 0.2 V, 41 nA at 0.3 V and 0.56 uA at 0.4 V, a decade every 88 mV. The n-well junction current was not measured separately.

Well range
----------

The DDA holds vpw at three quarters of vnw, so the two move together across each table. The trip point reaches vdd/2 at the well voltages below, read from the ac bench of the channel at each locked corner (``signoff sim signoff/julvane.toml ac --corner NAME``).

.. list-table::
   :header-rows: 1

   * - Corner
     - vpw (V)
     - vnw (V)
     - Junction share of the OTA current (%)
   * - ss_cold
     - 0.135
     - 0.180
     - 0.018
   * - tt
     - 0.233
     - 0.311
     - 0.006
   * - ff_hot
     - 0.310
     - 0.511
     - 0.16

The figures are from the ac bench of one ``signoff run signoff/julvane.toml`` with the resized OTA and the DDA with the difference-difference sense, which holds vpw at three quarters of vnw. The p-well therefore spans 0.13 to 0.31 V and the n-well 0.18 to 0.51 V over the locked corners, and at ff_hot both junctions together pass 0.16% of the OTA current.

Crossings
---------

The crossings lie outside that range. At sf the trip point is 56 to 81 mV below vdd/2 with the wells at their tt bias, and 25 mV below it at 0 C even with the n-well 0.4 V below vdd. At fs it is 70 to 94 mV above vdd/2, and still 17 mV (0 C) and 43 mV (70 C) above it with the p-well at 0.4 V. Reaching those points would take a p-well near 0.5 V, where the junction passes several microamps at 70 C. The wells cannot correct the kit's sf and fs skew, as the design review expected. The whole channel's runs at each crossing are in ``doc/crossings.rst``, and what they leave open is listed in ``signoff/pending`` under the crossings key.
