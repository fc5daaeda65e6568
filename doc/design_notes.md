# Design notes

Each entry is a design failure met while building leesquare, with its cause and fix. Figures name the run that showed them.

## Input and output

- **Couplers sized for the wrong gate load.** The first 2 pF couplers lost 1.3 dB at 3.1 GHz and 1.9 dB at 4.8 GHz (schematic, tt, scratch chain run of lsq_input and lsq_core). Each gate net loads 270 fF at 100 MHz and 380 fF at 4.8 GHz, not the 100 fF we assumed, because the shifter's gate capacitance is only about 75% bootstrapped (body effect, and the heavy common-source node shunts it at RF). We raised the couplers to 6.1 pF. The 1.45 dB that remains at 4.8 GHz is set by the 50 ohm source driving that load, so lsq_input cannot reach the 0.5 dB budget alone.
- **Follower sink ran at 212 uA instead of 150 uA.** At the same gate voltage the 1.26 um sink conducts more per unit width than the 0.63 um unit device. We cut its width from 51.6 to 36 um, sized in simulation rather than by the width ratio.
- **Output and summing poles too low.** The first cut put the output pole at 0.94 GHz (725 ohm and 50 fF behind the follower's 400 ohm) and the summing pole at 1.20 GHz with a 30 um^2 follower. With 310 ohm, 34 fF and a 20 um^2 follower they moved to 1.35 and 1.45 GHz at tt.
