# Image rejection

The cascade noise figure is single sideband, so the noise of the source and of the LNA in the image
band at 10.32 GHz reaches the IF through the quad as well. Before the work below the LNA's secondary
current at 10.32 GHz was only 3.3 to 3.7 dB under that at 17.2 GHz, the image term added about
1.2 dB to the cascade figure, and the stretch goal of 7 dB was missed at ss_hot (7.12 dB).

Most of that image term is the LNA's own collector noise at 10.32 GHz, not the source's: at ss_hot
the LNA's excess noise referred to its input is 2.5e-18 V2/Hz at the image against 1.6e-18 V2/Hz for
the 100 ohm source. Collector noise never passes through the input match, so only a filter at or
after the collectors removes it.

## Attempts

Each attempt was run with the lna block bench (`signoff sim records/blocks.toml lna --corner C
--samples 0`) on 2026-12-21, on the schematic LNA with the core extracted. Rejection is the ratio of
the secondary current at 17.2 GHz to that at 10.32 GHz, and the transconductance is the secondary
current at 17.2 GHz per volt of source EMF.

| Attempt | Corner | Transconductance (dB S) | Rejection (dB) | Worst S11, 17.00 to 17.35 GHz (dB) | Kept |
|---|---|---|---|---|---|
| None (Xc5 97 fF) | tt | -30.97 | 3.67 | -20.12 | |
| | ss_hot | -33.34 | 3.26 | -16.88 | |
| | ff_cold | -29.41 | 3.37 | -16.98 | |
| 1. Primary tuned higher, Xc5 54 fF | tt | -32.21 | 3.42 | -17.64 | no |
| | ss_hot | -33.83 | 3.99 | -14.72 | |
| 1. Primary tuned higher, Xc5 74 fF | tt | -31.47 | 3.71 | -18.47 | no |
| | ss_hot | -33.28 | 3.98 | -15.41 | |
| 2. Series trap across the primary at 10.32 GHz | tt | -31.34 | 10.37 | -19.35 | yes |
| | ss_hot | -33.47 | 8.77 | -16.38 | |
| | ff_cold | -29.99 | 9.34 | -16.36 | |
| | ss_cold | -31.59 | 8.98 | -15.45 | |
| | ff_hot | -31.33 | 8.93 | -20.19 | |

The primary's loaded Q (attempt 1) is set by the quad's emitters on the secondary, a few tens of ohm,
so retuning the primary moves the gain peak but hardly sharpens it. It gained 0.7 dB of rejection at
ss_hot for up to 1.2 dB of transconductance and 2.5 dB of S11 at tt, and was not kept.

The trap (attempt 2) is a series resonance across the primary: Xc7 and Xc8 (96 fF each, inside the
LNA) in series with a lumped 5 nH coil centre-tapped to PCT, with a Q of 10 at 10.32 GHz. At the
image it takes the collector current, the LNA's own noise with it, away from the transformer. At
17.2 GHz it is inductive, so Xc5 went from 97 to 106 fF to keep the band centred. Coils of 1 to 5 nH
were tried: the smaller ones reject more (21.6 dB at tt with 1 nH) but load the primary more and cost
up to 2 dB of transconductance at ss_hot, and 5 nH costs 0.13 dB there. The model and the tones
bench, run at tt and ss_hot with the trap (`signoff sim signoff/mimix.toml model tones --corner
ss_hot,tt --samples 0`, core extracted), gave these figures beside those of the CI run before it:

| Figure | tt before | tt with trap | ss_hot before | ss_hot with trap |
|---|---|---|---|---|
| Cascade SSB noise figure (model, estimate) | 5.93 dB | 5.29 dB | 7.12 dB | 6.49 dB |
| Conversion gain (transistors) | 19.92 dB | 19.68 dB | 16.50 dB | 16.52 dB |
| IIP3 (transistors) | -8.29 dBm | -7.13 dBm | -9.96 dBm | -9.27 dBm |
| Input P1dB (model) | -21.11 dBm | -20.32 dBm | -21.15 dBm | -20.43 dBm |

The s11, lna_noise and stability benches at the five corners showed the LNA noise figure up by
0.07 to 0.11 dB (3.60 dB at ss_hot against 4.5 dB), S11 down by 0.4 to 1.3 dB (-15.47 dB at worst,
ss_cold) and the least mu up by about 0.01 at every corner.

With the LNA, the core, the IF buffer and the LO buffer drawn and extracted, and the DC blocks
moved to the pad side of the base coils, the same bench gives a rejection of 9.47 dB at tt, 7.93 dB
at ss_hot, 8.15 dB at ss_cold, 10.32 dB at ff_cold and 9.46 dB at ff_hot
(`signoff sim records/blocks.toml lna --samples 0`, 2026-12-21).

A third attempt on the input match's selectivity was not made. A sharper input match attenuates
the source's share of the image term (0.47 of the 1.21 that the image added to the noise factor at
ss_hot) but not the collector noise, and the trap alone already met the goal.
