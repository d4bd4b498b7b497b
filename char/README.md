# Device and gate characterisation

These tables are the sizing data for every analog block. They come from our own ngspice sweeps of the SKY130 models and are rebuilt from the repository root with

```
python3 char/sweep.py
```

which writes the decks into `char/decks/`, runs them two at a time (about a minute) and writes the tables and plots into `char/tables/`. It needs ngspice, numpy, matplotlib and `PDK_ROOT`.

| Table | Contents |
|---|---|
| `gmid_nfet.csv`, `gmid_pfet.csv` | gm/ID, ID/W, gm/gds and vdsat against VGS for `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, W = 1 um, L = 0.15, 0.3, 0.5 and 1.0 um, \|VDS\| = 0.9 V, tt 27 C |
| `delay_inv.csv` | 50% to 50% delay of a minimum-width inverter (W = 0.42 um both devices), rise and fall of the output, against L (0.15 to 1.0 um) and added load (1, 3, 10 and 30 fF), tt |
| `delay_nor2.csv` | the same for the NOR2 reset stage of a delay unit, signal on the output-side PMOS, rst low, at tt, ss_cold (ss 1.71 V -20 C) and ff_hot (ff 1.89 V 105 C) |
| `energy_nor2.csv` | supply energy of that NOR2 stage for one rise and one fall of its output, and half of it per transition |

Each gate under test is driven by a copy of itself, so its input edge is a real one. The load column is the added capacitor only; the stage's own drain capacitance is in the device models. A delay unit made of two identical stages has a delay of one rise plus one fall, for either edge of a pulse. The energy includes the charge that the stage puts on its load, so a stage driving a gate input counts the energy of that input.
