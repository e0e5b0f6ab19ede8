# Julvane

Julvane is one ECG front-end channel for a wearable patch that runs straight from a single solar cell, on SKY130 at 0.55 to 0.65 V and 0 to 70 C. It is a capacitively coupled amplifier of about 19 dB whose OTA is a pair of LVT inverters with no tail and no cascode. The output common mode is held at mid-supply by a DDA that forward-biases the inverters' wells, the NMOS p-well over deep n-well and the PMOS n-well driven in phase. A power-on timer closes a switch from each inverter gate to its output until the supply has settled, so the channel starts with the electrodes at any DC level. The same timer fires again when the output common mode stays away from vmid for about 2 ms, which recentres the gates after the supply has moved.

```
        electrode                        channel
 inp --[1M || 4.7n]--+--| Cin 22p |--+--ga--[inverter a]--+-- outn --+-- 2 pF
                     |               +--| Cf 2p |---------+          |
                     |               +--[pseudores]-------+          |
                     |               +--[reset switch]----+          |
 inn --[1M || 4.7n]--+--| Cin 22p |--+--gb--[inverter b]--+-- outp --+-- 2 pF
                                     (same feedback network)         |
                        vpw (p-wells), vnw (n-wells) ^               |
                      vmid --> [ dda: (outp+outn)/2 against vmid ] <-+
 iref --> [ bias: mirror -> vbn, divider -> vmid ]   [ reset: rst after power-up or a lost common mode ]
```

## Results

Each figure is the worst over the corners tt (0.60 V, 27 C), ss_cold (ss, 0.55 V, 0 C) and ff_hot (ff, 0.65 V, 70 C), from one `signoff run signoff/julvane.toml` on the schematic netlists that `make netlists` writes from the xschem leaves (no layout is extracted yet). The cmrr row is the worst of 30 fixed-seed mismatch samples at tt.

| Row | Limit | Result | Bench | Corner |
|---|---|---|---|---|
| Input-referred noise, 1 to 200 Hz | at most 5 uVrms | 1.91 uVrms | noise | ss_cold |
| Input-referred noise at tt (stretch) | at most 3 uVrms | 1.53 uVrms | noise | tt |
| Midband gain at 40 Hz | 18 to 21 dB | 19.05 to 19.17 dB | ac | tt, ss_cold |
| CMRR at 50 Hz | at least 45 dB | 67.3 dB | cmrr | tt, sample 22 |
| Differential phase margin | at least 60 deg | 101.5 deg | loop_dm | ff_hot |
| Common-mode phase margin | at least 45 deg | 81.2 deg | loop_cm | ss_cold |
| Common mode 10 ms after the supply ramp | at most 30 mV | 1.53 mV | startup | ff_hot |
| Supply power, iref included | at most 5 uW | 2.02 uW | power | tt |
| Transient gain from power-up | 18 to 21 dB | 19.06 to 19.20 dB | function | tt, ss_cold |
| THD, 5 mVpp at 40 Hz (stretch) | at most 0.5% | 0.135% | thd | tt |
| Common mode at the operating point | at most 30 mV | 1.61 mV | ac | ff_hot |
| Well-junction share of the OTA current | at most 5% | 0.32% | ac | ff_hot |
| Common mode 20 ms after the supply crosses its range | at most 30 mV | 4.34 mV | drift | ff_hot |
| Model gain against the transistors | at most 0.5 dB | not built | model | |

The rows still open are listed in `signoff/pending`, which CI prints.

## Commands

```
make sim     # every bench of the channel at tt, CORNER=ss_cold or ff_hot for the others
make test    # the project's own tests, then signoff run on each configuration in signoff/
```

`make skew-table` rewrites `doc/skew_table.rst` from the inverter skew bench.

## Tools

- `signoff`, the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice, xschem and the SKY130 kit (sky130A under `$PDK_ROOT`, `/opt/pdk` by default), as installed on the machine image.
- Tcl 8.6 (`tclsh`, with tcltest) and GNU make, which `.ci/run` installs from Debian's packages.

## Blocks

| Block | View | Ports |
|---|---|---|
| ota | xschem | ga gb outa outb vpw vnw rst vdd vss |
| dda | xschem | outa outb vmid vbn vpw vnw vdd vss |
| bias | xschem | iref vbn vmid vdd vss |
| reset | xschem | vbn outa outb vmid rst vdd vss |
| pseudores | xschem | a b |
| core | SPICE, `spice/core.spice` | ga gb outa outb vmid vbn rst vdd vss |
| channel | SPICE, `spice/channel.spice` | inp inn outp outn iref vmid vdd vss |

The bench feeds iref (100 nA) from vdd, so it counts in the supply power. The vbn diode needs 0.51 V at ss_cold (`signoff sim sweeps/design.toml bias --corner ss_cold`), which leaves about 40 mV of the 0.55 V supply for the source of iref. Until core is drawn, `core_loads` in `spice/core.spice` carries estimated wire and well capacitance.

## Limits of the simulation

The kit's junction diodes carry no noise, and the pseudo-resistor's resistance is set by the leakage of its drain junction, so `.noise` leaves out the pseudo-resistor's own noise. Taken as 4kT/R, with R the r_ac_gohm that `signoff sim sweeps/design.toml pseudores --corner NAME` prints (1.3e5 Gohm at tt, 1.2e3 Gohm at ff_hot), it adds about 0.1 uVrms at tt and 0.9 uVrms for each half at ff_hot, 1.3 uVrms for the pair, referred to the input over 1 to 200 Hz.

The benches run at ngspice's default gmin of 1e-12 S, which sits across every junction and puts of the order of 1e12 ohm in parallel with the pseudo-resistors. The high-pass corner printed by the ac bench (0.09 to 0.32 Hz) is therefore set by the simulator more than by the pseudo-resistor. With gmin at 1e-18 S the operating point at ss_cold settles on a false state with the outputs at a rail, so the smaller gmin is not used.

The DDA sets the split between its two well outputs with a res_xhigh_po_0p35 resistor, which ngspice simulates without its temperature coefficient and with almost none of its thermal noise. It carries only common-mode signal, which the differential figures reject.

The sf and fs crossings are outside the range of the wells (see `doc/skew.rst`).
