# Design failures

Each note gives what failed, why, and the fix. The first cut of every block was sized on its own
block bench, so most of these were found there before the front end was put together.

## LNA

- **Input match.** With Le at 80 pH the differential input resistance came out at 57 ohm and S11 at
  -11 dB. The bond wire and pad step the real part down, so each device branch must show about 75 ohm.
  Le went to 150 pH and Lb to 0.8 nH, which gives -20 dB at tt.
- **Over-neutralization.** Cn at 0.9 of the typical Cbc over-neutralized at cap_wcs against hbt_bcs
  and -20 C, and mu fell to 1.031 at 14.3 GHz. Cn is now 0.81 of Cbc, and mu at that crossing is 1.091.
- **Collector headroom.** A 65 ohm centre-tap feed left Vce at 1.36 V at the fast corners, too close
  to BVCEO. The feed is now 72 ohm, for 1.33 V at ff_hot.

## Bias

- **Current budget.** The itemized 0.46 mA at tt grew to about 0.6 mA at ff_hot, because the PTAT
  currents rise with temperature and again at the resistor's bcs corner. The LNA reference now runs
  at 75 uA with a 400 ohm emitter resistor (1:26.7 per LNA device) instead of 0.2 mA at 1:20, and the
  cell draws 0.46 mA at ff_hot.
- **VLOCM source.** A flipped voltage follower first could not source 25 uA (its 2u/2u pass device
  ran out of gate drive), and once widened its loop had 9 to 21 degrees of margin, and none with a
  decoupling capacitor, because of its two high-impedance poles. A plain PMOS source follower
  replaced it.
- **False start-up state.** The first start-up sensed the core with an NMOS gate. At ss_cold the
  operating point settled with the core diode at 0.43 V and the kick off, because the sense device
  was half on near its threshold. The core current is now sensed by an npn copy against a weak
  pull-up.

- **VB drifting through the tones window.** With only 1.9 pF on the reference collector and nothing
  on VB, the bias line moved by 0.7 mV between 5 and 17.5 ns after the LO came on, so the LNA
  current drifted by about 3 % inside the window. That smeared the IF tones into the IM3 bins, and
  the tt IIP3 read -16.0 dBm at reltol 2e-5 against -13.5 dBm with the window moved to 25 ns. VB
  now carries 5 pF (about 400 ohm at the 80 MHz tone spacing, down from 2 kohm), and the dominant
  pole moved to a 20 pF capacitor on the reference collector to keep the phase margin at 54 degrees
  or more. The tt IIP3 now reads -13.6 dBm at the default tolerance and -14.0 dBm at reltol 2e-5.

## Mixer core

- **Common-mode oscillation at 16.9 GHz.** With a 440 ohm resistor across the IF tank, the common
  mode of the centre-tapped IF coil resonated with the quad, and the IF nodes swung from 0.4 to 2.4 V
  with no drive. The tank is now damped by 220 ohm from each side to VCC, which also loads the
  common mode.
- **LO pair saturation.** With 100 ohm loads the LO outputs overshot VCC and Q7/Q8 reached a Vbc of
  0.35 V at tt. The loads are now 70 ohm.
- **Quad starving at the LO crossing.** The 68 fF of the first CT sink discharged as the quad
  emitters fell at each crossing, and the least pair current was 0.39 mA. A half-width sink (about
  44 fF) together with the smaller LO swing raised it to 1.24 mA on the block bench.

## Benches

- **ngspice redirection.** A `let` with `>=` in the tones bench was read as an output redirection,
  so quad_min_ma was never set. The comparison now uses `ge` and `lt`.
- **Node name case.** ngspice folds node names to lower case, so a bench node `ea` shorted a source
  to the subcircuit's `EA`. Bench nodes now have names of their own.
