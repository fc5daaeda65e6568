# Offset contributors

Hand-written test case in the layout of the contributor tables.

## ss_hot

| Group | sigma of each device | Sensitivity of each (% per step) | Contribution (%) |
|---|---|---|---|
| M1, M2 (main units) | 1.58 mV, 1.58 mV | -1.07/mV, -1.07/mV | 2.38 |

Root sum of squares: 3.21 %.
Sigma of the 30 mismatch samples: 2.72 % (a sample sigma of 30 has a standard error of about 13%).

## tt

| Group | sigma of each device | Sensitivity of each (% per step) | Contribution (%) |
|---|---|---|---|
| M1, M2 (main units) | 1.58 mV, 1.58 mV | -0.875/mV, -0.876/mV | 1.96 |

Root sum of squares: 2.6 %.
