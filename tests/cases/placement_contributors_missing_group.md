# Offset contributors

## ss_hot

| Group | sigma of each device | Sensitivity of each (% per step) | Contribution (%) |
|---|---|---|---|
| M1, M2 (main units) | 0.926 mV, 0.926 mV | -1.19/mV, -1.19/mV | 1.56 |
| followers | 0.564 mV, 0.564 mV | +0.982/mV, -0.982/mV | 0.783 |
| replica tails | 0.349 mV, 0.349 mV | +1/mV, +1/mV | 0.495 |
| M3, M4 (main shifters) | 0.288 mV, 0.288 mV | +1.18/mV, +1.18/mV | 0.482 |
| M5, M6 (replica units) | 0.476 mV, 0.476 mV | +0.678/mV, +0.678/mV | 0.456 |
| RL | 0.138 %, 0.0949 % | +2.32/%, -2.36/% | 0.392 |
| M7, M8 (replica shifters) | 0.334 mV, 0.334 mV | -0.679/mV, -0.679/mV | 0.32 |
| main tails | 0.131 mV, 0.131 mV | -1.01/mV, -1.01/mV | 0.188 |
| follower sinks | 0.269 mV, 0.269 mV | -0.477/mV, +0.477/mV | 0.181 |
| replica cascodes | 2.39 mV, 2.39 mV | +0.0293/mV, +0.0293/mV | 0.0991 |
| 43 further groups, each under 1% of the total | | | 0.0233 |

Root sum of squares: 2.01 %.
Sigma of the 30 mismatch samples: 1.54 % (a sample sigma of 30 has a standard error of about 13%).
