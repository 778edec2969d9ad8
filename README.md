# gouldr

gouldr sizes, generates and signs off segmented R-2R digital-to-analog converters with inverter switches on the SKY130 3.3 V devices. The product is `gouldr_dac8`, an 8-bit 4+4 trim and bias DAC with a 1 kΩ output, built to sit beside noisy 1.8 V logic. A 6-bit 2+4 variant, `gouldr_dac6`, is sized and simulated only. The flow sizes both blocks from the PDK (the switches from its own ngspice characterisation at every corner, the stripe from a yield search, a three-bit series output trim from its own gate runs, and the placement of the resistor array from a gradient study), writes their schematics (network, output trim, level shifters and a `sky130_fd_sc_hd` thermometer decoder), and draws `gouldr_dac8` and the source unit `gouldr_unit` in Magic. `signoff run` checks DRC and LVS of both layouts, extracts them with rc parasitics, and measures every row of `gouldr_dac8` on the extracted block (the static, Rout, step, supply and level shifter benches, each with the trim setting that its rule picks), and every row of `gouldr_dac6` on its schematic. Every part of `gouldr_dac8` and `gouldr_dac6` that is not built or not met yet stands in `signoff/pending`.

`vref` must be driven from a source of at most 1 Ω at DC, because the block draws a code-dependent current of up to 1.90 mA from it and each ohm adds up to 0.071 LSB of INL (0.060, 0.052 and 0.071 LSB at tt, ss and ff, from the current at each code in the network model of `make size` at 0cb7106). At 1 Ω the worst mismatch sample at tt (0.375 LSB, plan changes, section 6.3) stays within the 0.5 LSB of the inl_mismatch row.

The trim inputs `trim0` to `trim2` (`trim2` the MSB) are static inputs in the `vlogic` domain and must always be driven. The setting is chosen at test, at 27 °C with `vref` at 3.3 V and `vlogic` at 1.8 V. Rout is measured at mid-scale for each of the eight settings, and the one nearest 1 kΩ is kept (of two at the same distance, the lower). The Rout rows are met in simulation, where ngspice drops the body temperature coefficient of `res_xhigh_po`. In silicon Rout follows that coefficient (about -2500 ppm/K), so a setting holds Rout within 900 to 1100 Ω only near the temperature at which it was chosen, and a setting chosen at 27 °C gives Rout below 900 Ω at the ss corner (100 °C) and above 1100 Ω at the ff corner (-40 °C), failing the Rout rows there. Setting 2 is the point at which the network is sized (1 kΩ at tt), not a setting that meets the Rout rows at every corner.

## Layout

The block is drawn in four bands joined by routed channels: from the bottom, the decoder row, the 22 level shifters, the switch row with its vref and vss straps, and the resistor array, with `out` on the array's top edge and every other port on the bottom edge (plan changes, section 6). The picture below is drawn from the built GDS by `doc/layout_png.py`, which writes its own name into the PNG.

![gouldr_dac8 layout](doc/gouldr_dac8.png)

    klayout -zz -r doc/layout_png.py -rd gds=build/gds/gouldr_dac8.gds -rd png=doc/gouldr_dac8.png

## Commands

These two commands do all set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make` | Sizes the blocks from the PDK, writes the netlists of `gouldr_unit`, `gouldr_dac8` and `gouldr_dac6` and draws the layouts of the unit and of `gouldr_dac8` into `build/` |
| `make check` | Builds as `make` does, runs the tests that read no sign-off run, then the sign-off of both blocks and the tests that read its runs, and prints the open items |

`make size` prints the switch characterisation, the output trim search, the stripe search with each candidate's settling and yields, the choice and the budget table, and `make mismatch` the stripe mismatch study. The bench decks in `benches/` are written by `make benches` from `gouldr/bench/`, and a test holds the committed decks equal to it. The tests that compare the network model with the schematic read the runs that `signoff run signoff/dac8.toml` leaves in `build/signoff/dac8`, so `make check` runs the sign-off first.

## What the flow needs

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off, run on `signoff/dac8.toml` and `signoff/dac6.toml`. Its last line decides, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed is on the pending list |
| Magic, netgen, KLayout | Layout, extraction, DRC and LVS, through `signoff` |
| ngspice | Benches and the tests that simulate |
| SKY130 in `PDK_ROOT` | Device models, Magic device generators and the resistor facts that sizing reads at run time |
| Python 3.11 or 3.12 | The package venv, and the Hdl21 venv, which needs Python below 3.13 |

## Netlist path

The netlists come from one generator. Under `make` it runs in the venv `.venv-hdl21` through Hdl21 and `sky130-hdl21` 7.0, and `build/netlist/path.txt` says `hdl21`. The build stops with a clear message when that venv's interpreter is Python 3.13 or later. `make PLAIN=1` writes the same devices as plain SPICE without Hdl21, and `path.txt` then says `plain`. A test holds the plain SPICE of each cell equal, device by device, to `tests/cases/gouldr_unit.hdl21.spice`, `gouldr_dac8.hdl21.spice` and `gouldr_dac6.hdl21.spice`, which the Hdl21 path wrote (`make reference`). Each switch is written as one instance of one finger with `m` set to its finger count.
