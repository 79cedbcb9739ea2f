# MIMIX datasheet

MIMIX is a 17.2 GHz receive front end for IHP SG13G2, delivered as hard IP. It runs from one 1.5 V
supply and converts a differential RF input at 17.2 GHz to a 3.44 GHz IF with a 13.76 GHz LO on
the low side. An LNA drives a Gilbert switching quad through a transformer, and push-pull emitter
followers drive the IF into 100 ohm differential. The LNA and the quad are not stacked: the LNA's
collector current flows in the transformer's primary and the secondary hands it to the quad
emitters, so each stage keeps nearly the whole supply for its own headroom.

## Block diagram

```
 RFP/RFN --bond--pad--Lb--||--+ Q1/Q2 (Le to GND, Cn cross-coupled)     VCC --Rct-- primary CT
                               collectors --> transformer primary, tuned at 17.2 GHz
                               secondary EA/EB --> quad Q3..Q6 --> IF tank --> push-pull followers Q9/Q10 --> IFP/IFN
                               secondary CT --> NMOS sink, 3 mA, no capacitor          (100 ohm diff)
 LOP/LON --||-- 50 ohm to VLOCM --> LO pair Q7/Q8, 70 ohm loads --> quad bases
 PTAT core + start-up --> beta helper (NMOS follower) --> VB;  PTAT + Vbe/R currents --> NMOS reference diodes
```

The mixer core (quad, LO pair, tank, sinks and their reference) is drawn. The coils, the
transformer, the bond wires and the pads are lumped models kept outside the drawn core.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| RFP, RFN | input | 0 V DC from the source, -40 dBm per tone typical | 100 ohm differential, bond wire and pad included in every figure |
| LOP, LON | input | 0 dBm available from 2 x 50 ohm, 0 V mean | AC-coupled through 2 pF into 50 ohm terminations |
| IFP, IFN | output | about 0.67 V DC at tt | emitter followers, rated into 100 ohm differential |
| VCC | supply | 1.45 to 1.6 V | through its bond wire and pad, 14.4 mA at tt |
| GND | supply | 0 V | |

## Operating range

| Parameter | Range |
|---|---|
| Supply | 1.45 to 1.6 V |
| Temperature | -20 to 85 C |
| RF band, input match held | 17.00 to 17.35 GHz |
| LO | 13.76 GHz, 0 dBm available |
| IF | 3.44 GHz |
| Image | 10.32 GHz |

## Performance

Every row of the specification and every project row, at the five locked corners. Figures marked
"transistors" come from ngspice benches of the whole front end with the extracted core and the
other blocks as schematics; figures marked "model" come from the cascade model below. The lo_leakage
row is the worst of 16 fixed-seed mismatch samples at tt, and gain_mismatch is the mean less three
sigma of 16 samples at ss_hot. A row with no limit is recorded only.

<!-- begin performance -->
<!-- end performance -->

Transients are measured by a coherent single-bin DFT over 5 to 17.5 ns. The LNA noise figure is
from .noise at the transformer secondary with a 290 K source.

## Cascade model

The model in `mimix/model.py` multiplies the three stages. The LNA gives its transconductance from
the source EMF to the secondary current, the core its conversion from that current to the IF tank
voltage with the LO running, and the IF buffer its voltage gain into 100 ohm. Each comes from a
block bench in `benches/blocks/` at the same corner, fed through its real source impedance and
loaded by its next stage, and the model bench runs them all and one tones run of the whole front
end to hold the model against (`signoff sim signoff/mimix.toml model --corner tt`).

- Noise is Friis's sum with the image band counted, so the cascade figure is a single-sideband
  figure. The core's and the IF buffer's noise come from .noise with the LO held static at its
  zero crossing and at its peak, mixed by the share of the LO cycle that a pair spends switching.
  ngspice has no periodic noise analysis, so this is an estimate.
- IM3 adds each stage's third-order coefficient referred to the input. The coefficients are
  complex, taken from the phasors of each stage's own two-tone run, because the LNA's product and
  the core's partly cancel. Adding them in phase, the usual worst case, reads 2 to 7 dB low.
- Compression chains each stage's fitted limiter curve and finds the input where the chain's gain
  has fallen 1 dB.
- LO leakage is the LO residue at the quad emitters times the LNA's reverse transfer to the RF
  pins. The model has no mismatch, so its leakage is far below the 16-sample row.

<!-- begin model -->
<!-- end model -->

The model reads 0.3 to 0.7 dB high on gain at every corner. Most of it is the LNA's
transconductance, which is taken from an AC run with the LO static, where the quad presents a
slightly lower emitter impedance than when it switches. The LNA compresses first at every corner,
and the cascade's 1 dB point lies 0.1 to 0.7 dB below the LNA's own. The LNA's third-order product is
also the largest share of IIP3 at every corner, and at ss_cold it is -13.1 dBm on its own. The
core's product has the opposite phase, which is why the transistors' IIP3 beats the LNA's alone and
why the IIP3 stretch goal of -14 dBm is met with 4 dB to spare at every corner.

Against the transistor sweeps of `make sweep` (`doc/compression.md`, 2026-12-20) the model's
input 1 dB point is 0.3 to 1.7 dB lower than the single-tone sweep's, the most at ss_cold (-23.0
against -21.3 dBm). Its IIP3 is within 0.3 dB at tt and 0.8 dB at ss_hot of the two-tone sweep at
-40 dBm per tone. The model's IM3 is third order only, so above -32 dBm per tone it falls short of
the transistors' product by up to 7 dB at tt, and its output for two tones uses the one-tone compression
curve, 2.9 dB above the transistors at -20 dBm per tone at tt.

## Linearity

![IF output and IM3 against input power](datasheet_two_tone.png)

IF output and the worse IM3 product per tone at tt and ss_hot, transistors as markers and the model
as lines. Drawn by `python3 -m mimix.plots two-tone doc/datasheet_two_tone.csv doc/datasheet_two_tone.png`
(`make datasheet`), from the two-tone sweep and the model runs of `make sweep`.

The specification's IIP3 is taken at -40 dBm per tone. Above -32 dBm per tone the IM3 product rises
faster than 3:1, so the intercept read from each level falls to about -12 dBm at tt. The least
pair current of the single-tone sweep is 0.22 mA at -28 dBm at tt, which points at the quad pairs
running short of current at the top of the RF envelope; this was not traced further. `doc/compression.md` holds the
single-tone 1 dB points at the five corners and the two-tone curves with the model beside them.

## Frequency response

![Conversion gain against RF frequency](datasheet_gain.png)

Conversion gain at tt for one tone at -40 dBm with the LO fixed at 13.76 GHz, transistors with the
extracted core. Drawn by `python3 -m mimix.plots gain doc/datasheet_gain.csv doc/datasheet_gain.png`
(`make datasheet`, from `signoff sim records/datasheet.toml gain_frequency --corner tt`).

![S11 and LNA noise figure against frequency](datasheet_band.png)

Differential S11 with the bond wires, and the LNA noise figure, at tt. Drawn by
`python3 -m mimix.plots band doc/datasheet_band.csv doc/datasheet_band.png` (`make datasheet`, from
`signoff sim records/datasheet.toml match_noise --corner tt`). `make views` writes the LNA two-port
(RF pins to the transformer secondary, 100 ohm at both ports) and the input match as Touchstone
files in `build/views/`.

## Mismatch and range crossings

At tt, 16 fixed-seed mismatch samples of the tones bench (`make mc`, `doc/mismatch.md`, 2026-12-20)
give a gain of 19.32 to 20.39 dB with a sigma of 0.29 dB, an IIP3 sigma of 0.54 dB and a supply
power of 20.6 to 23.3 mW. At ss_hot, where the nominal gain is least, the mean less three sigma of
16 samples is the gain_mismatch row in the table above. The LO leakage row takes the worst of its
16 samples.

The shortest benches were also run at five crossings of the ranges that the locked corners do not
cover (`make crossings`, `doc/crossings.md`, 2026-12-20): fast and hot at 1.45 V, slow and cold at
1.6 V, the capacitor and HBT corners against each other at tt, and ss_hot with best-case
capacitors. Every row holds at every crossing. The least gain is 16.06 dB (ss_hot with best-case
capacitors), the least IIP3 -9.91 dBm, the worst S11 -14.85 dB, the highest NF 3.61 dB and the
highest LNA Vce 1.30 V (slow and cold at 1.6 V).

## Current budget

Branch currents at tt from the DC ladder (`make dc-doc`, `doc/dc_ladder.md`, 2026-12-20) against
the specification's budget.

| Block | Budget (mA) | tt (mA) |
|---|---|---|
| LNA, Q1 and Q2 | 4.0 | 4.01 |
| Quad, centre-tap sink | 3.0 | 3.04 |
| LO pair tail | 3.0 | 2.92 |
| IF followers | 4.0 | 4.01 |
| Bias cell | 0.5 | 0.38 |
| Supply, total | 14.5 | 14.36 |

## Layout

![mimix_core layout](mimix_core_layout.png)

The drawn core, 5330 um2, passes DRC and LVS in `signoff run signoff/core.toml`, and its extracted
netlist is the core in every figure above. Drawn by `make layout-png` from the GDS that
`make layout` writes.

## Not covered

- The noise figures of the model are estimates from static LO states.
- The model's LO leakage has no mismatch; the row uses the 16-sample transistor run.
- Antenna and density rules of the drawn core are not run (signoff notes them as not run).
