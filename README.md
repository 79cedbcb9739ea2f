# MIMIX

MIMIX is a 17.2 GHz receive front end for a 17 GHz backhaul radio, built as hard IP on IHP SG13G2
from one 1.5 V supply (1.45 to 1.6 V, -20 to 85 C). It takes a differential RF input through an LNA and
a Gilbert switching quad down to a 3.44 GHz IF, with a 13.76 GHz LO on the low side, and drives 100 ohm
differential through emitter followers.

The LNA and the quad are not stacked. The LNA's collector current flows in the centre-tapped primary
of a transformer, and the secondary hands that current to the quad emitters. The secondary's centre
tap returns to ground through an NMOS sink, so each stage keeps nearly the whole supply for its own
headroom.

```
 RFP/RFN --bond--pad--Lb--||--+ Q1/Q2 (Le to GND, Cn cross-coupled)     VCC --Rct-- primary CT
                               collectors --> transformer primary, tuned at 17.2 GHz
                               secondary EA/EB --> quad Q3..Q6 --> IF tank --> push-pull followers Q9/Q10 --> IFP/IFN
                               secondary CT --> NMOS sink, 3 mA, no capacitor          (100 ohm diff)
 LOP/LON --||-- 50 ohm to VLOCM --> LO pair Q7/Q8, 70 ohm loads --> quad bases
 PTAT core + start-up --> beta helper (NMOS follower) --> VB;  PTAT + Vbe/R currents --> NMOS reference diodes
```

## Results

Every figure below comes from `signoff run signoff/mimix.toml` on 2026-12-21 (`make test` in a fresh
clone), with the extracted mixer core and the other blocks as schematics, at the five locked
corners. The corner named is the worst one. Transients are measured over 5 to 17.5 ns at ngspice's
default tolerance. `doc/datasheet.md` has every row at every corner.

| Figure | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Conversion gain, 17.2 to 3.44 GHz into 100 ohm | 14 dB min | 19.9 dB | 16.5 dB (ss_hot) | extracted core |
| Conversion gain at ss_hot, mean less 3 sigma of 16 mismatch samples (project row) | 14 dB min | | 15.5 dB | extracted core |
| IIP3, tones at 17.20 and 17.28 GHz, -40 dBm each (stretch goal -14 dBm) | -18 dBm min | -8.3 dBm | -10.0 dBm (ss_hot) | extracted core |
| Input P1dB | -28 dBm min | -21.1 dBm | -23.0 dBm (ss_cold) | model |
| S11, 17.00 to 17.35 GHz, bond wires included | -10 dB max | -20.1 dB | -15.9 dB (ss_cold) | extracted core |
| LNA noise figure at 17.2 GHz, 290 K source | 4.5 dB max | 2.9 dB | 3.5 dB (ss_hot) | extracted core, .noise |
| Cascade SSB noise figure (stretch) | 7 dB max | 5.9 dB | 7.1 dB (ss_hot), missed | model, estimate |
| LO leakage at the RF pins, 16 mismatch samples | -55 dBm max | -63.4 dBm (worst sample) | | extracted core |
| Power with the LO applied | 43.5 mW max | 21.8 mW | | extracted core |
| Model against transistors on conversion gain | 1 dB max | 0.41 dB | 0.65 dB (ss_cold) | model and extracted core |
| LNA stability, least mu 1 to 60 GHz, differential | 1 min | 1.10 | 1.08 (ff_cold) | schematic (the core is not in this two-port) |
| Common-mode stability, least mu 1 to 60 GHz, RF pins to CT (project row) | 1 min | 1.55 | 1.35 (ff_cold) | extracted core |
| Common-mode kick, settling to -20 dB at CT and the IF midpoint (project row) | 0.5 ns max | 0.34 ns | 0.39 ns (ss_cold) | extracted core |
| LNA peak Vce in the tones run (project row) | 1.35 V max | 1.13 V | 1.27 V (ff_cold) | extracted core |
| Beta-helper loop phase margin | 45 deg min | 66 deg | 58 deg (ff_cold) | extracted core |
| Vbe reference loop phase margin (project row) | 45 deg min | 85 deg | 84 deg (ff_hot) | extracted core |
| Supply current 25 to 30 us after a 10 us ramp | 7.25 mA min | 14.4 mA | 12.1 mA (ss_cold) | extracted core |
| Bias cell supply current (project row) | 0.5 mA max | 0.38 mA | 0.45 mA (ff_hot) | extracted core |
| Helper PMOS headroom (project row) | 0.15 V min | 0.44 V | 0.29 V (ss_cold) | extracted core |
| IF output power per tone, -40 dBm in | | -20.1 dBm | -23.5 dBm (ss_hot) | extracted core |

The last line of that run is SIGNOFF PASS, and so is that of `signoff run signoff/core.toml`. Only
a run whose last line reads SIGNOFF PASS is signed off. Both planted circuit faults are caught: the
start-up fault by the startup row, and IF followers' sinks at a tenth of their width by the
model's P1dB, which falls to -30.5 to -36.0 dBm. `signoff/pending` lists the one open item, the
cascade noise figure's stretch goal, missed at ss_hot. MIMIX has no logic, so no logic bench, fault
or OpenROAD flow applies.

The cascade model (`mimix/model.py`) is fitted at each corner from the block benches in
`benches/blocks/`: the LNA's transconductance, noise, reverse transfer, compression and IM3 with
the LO static; the core's conversion and compression with the LO running; the IF buffer's gain,
compression and IM3; the core's and the buffer's noise with the LO static at two states; and one
tones run of the whole front end to hold the model against. The model bench runs them three at a
time and takes about 10 minutes of CPU a corner.

Runs too long for CI are make targets that write their tables into `doc/`: the range crossings
(`doc/crossings.md`, least gain 16.1 dB at ss_hot_capbcs), single-tone compression and two-tone
IM3 against input power with the model beside them (`doc/compression.md`, lowest input 1 dB point
-21.3 dBm at ss_cold on transistors against -23.0 dBm from the model), mismatch at typical
(`doc/mismatch.md`, gain sigma 0.29 dB) and the settling of the tones window (`doc/settle.md`).
`make datasheet` draws the datasheet's curves at tt into `doc/datasheet_*.png`, each with its data
table (`.csv`) and a one-line caption (`.txt`), and fills the tables of `doc/datasheet.md`. The DC
ladder at tt and ss_cold is in `doc/dc_ladder.md`, the design failures in `doc/failures.md`, and the
reviews of the plan, of the first cut and of the model in `doc/design_review.rst`.

## Drawn core

`mimix_core` is drawn by `layout/mimix_core.py`, one KLayout script that places the kit's PCells
and draws every wire by coordinates. `make layout` writes `build/gds/mimix_core.gds`, and
`make layout-png` draws the picture below from it with `layout/plot.py`.

![mimix_core layout](doc/mimix_core_layout.png)

The quad is a cross-quad about the cell's centre. IFTP takes the left column and IFTN the right,
LOQP the top row and LOQN the bottom, and each emitter node takes a diagonal, so EA and EB cross
once in the gap between the columns. The LO pair sits under the quad, mirrored about the same
axis, with a one-emitter dummy at each end and its 70 ohm loads above it. The tank capacitors sit
side by side above the quad, head to tail: each top plate goes straight out to the IF bus on its
own side, and each bottom plate goes up and across to the other. The tank resistors sit at the
top of the IF buses. The sinks and the reference diode share one row of 2 um fingers: the reference in the
middle, the CT sink and the LO tail interleaved two fingers at a time on each side, and a grounded
dummy finger at each end. TAIL goes round the ends of the row to a bar under it, so it never
crosses CT. Xc3 sits under the row. The device sizes are at the top of the script, named after the
instances in `blocks/mimix_core.spice`, and must follow any change there.

`signoff/core.toml` checks the drawn core (kind analog) and runs the tones bench with the
extracted core inside the schematic front end. These figures come from
`signoff run signoff/core.toml -j 2`, and the schematic figures from
`signoff sim signoff/core.toml tones --schematic`:

| Figure | Value |
|---|---|
| DRC | zero errors |
| LVS | match |
| Area | 5330 um2 |
| Extracted wiring capacitance, all nets | 137 fF |
| Conversion gain at tt, extracted core (schematic core) | 19.92 dB (19.93 dB) |
| Conversion gain at ss_hot, extracted core (schematic core) | 16.50 dB (16.66 dB) |
| Conversion gain at ss_cold, ff_cold, ff_hot, extracted core | 20.35, 21.75, 18.79 dB |

The extraction adds about 10 fF from each IF node to ground, most of it the bottom plate of a tank
capacitor, which the kit's cap_cmim model leaves out. Xc1 and Xc2 are sized with it counted, so
the extracted tank peaks near 3.43 GHz at ss_hot. The planted layout fault
(`tests/faults/swapped_lo_bars.patch`) lands the LO lines on the opposite base bars, and LVS
catches it.

## Commands

| Command | What it does |
|---|---|
| `make typ` | runs the tones bench at typical and prints the conversion gain and the IF output power |
| `make test` | the unit tests, then `signoff run` whole on `signoff/mimix.toml` and `signoff/core.toml`, then the pending list |
| `make dc CORNER=ss_cold` | prints the DC ladder at one corner, from a 2 us transient |
| `make dc-doc` | regenerates `doc/dc_ladder.md` at tt and ss_cold |
| `make crossings` | runs the tones, stability, cm_kick, s11, lna_noise and startup benches at the five range crossings into `doc/crossings.md` |
| `make sweep` | single-tone compression from -40 to -20 dBm at the five corners, two tones from -40 to -20 dBm per tone at tt and ss_hot, and the model at the five corners, into `doc/compression.md` with the model's P1dB and curves beside the transistors' |
| `make datasheet` | gain against RF frequency, S11 and LNA NF from 15 to 19.5 GHz, and the two-tone curves (from `make sweep` when its run is there), at tt, then the plots, the layout picture and the tables of `doc/datasheet.md` from the last `signoff run` in `build/signoff/mimix` |
| `make mc` | 16 fixed-seed mismatch samples of the tones bench at tt into `doc/mismatch.md` |
| `make settle` | the tones stimulus run to 30 ns at tt and ss_cold, comparing the 5 ns window with one at 17.5 ns, into `doc/settle.md` |
| `make views CORNER=tt` | writes the LNA's two-port (RF pins to the secondary, 100 ohm differential at both ports) and the input match as Touchstone files in `build/views/` |
| `make layout` | writes the core's GDS to `build/gds/mimix_core.gds` |
| `make layout-png` | redraws `doc/mimix_core_layout.png` from that GDS |

`make typ` installs the Python packages on first use. One tones run takes about 30 s of CPU on one
core, or about 60 s with the extracted core. `make test` in a fresh clone took 27.5 minutes on 8
cores (186 minutes of CPU), ending on 2026-12-21. The model bench at five corners, and again under its
planted fault, is most of it, and the 16 mismatch samples of the tones and leakage benches most of
the rest.

## Tools

- ngspice 45 with the SG13G2 OSDI models.
- The IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`).
- KLayout's Python module, for the drawn core (`$PYTHON_EXE`, or `python3` where it has the module).
- `signoff`, the sign-off command installed on the machine. Its last line must read SIGNOFF PASS for
  anything to be signed off.
- Python 3.11 with numpy, scipy, scikit-rf, pytest and matplotlib (`requirements.txt`), all served as
  named.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one subcircuit a file: `mimix_lna`, `mimix_core`, `mimix_lo_buffer`, `mimix_bias`, `mimix_if_buffer`, and the IP `mimix` in `mimix.spice` |
| `passives/` | lumped coil, centre-tapped coil, transformer, bond wire and pad |
| `benches/` | ngspice decks, one for each figure, the DC ladder, and in `benches/blocks/` the block benches of the cascade model |
| `mimix/` | coherent single-bin DFT, bench figures, the block benches' runner and readers, the cascade model, DC ladder, record tables, the settling check, the datasheet plots and tables, and the Touchstone views |
| `layout/` | the core's KLayout script and the picture script |
| `signoff/` | the configurations, the locked limits copies and the pending list |
| `records/` | configurations for the runs kept outside CI (crossings, compression and two tones, mismatch, settling, datasheet curves) |
| `tests/` | pytest, test cases, and the planted faults |
| `doc/` | the datasheet with its plots and their data, design review, DC ladder, records, failure notes, layout picture |
