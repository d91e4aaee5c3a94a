# Prediction check

The sizer's hand predictions against ngspice at tt, 27 C, from `target/release/panramp check-predictions sizes.toml --runs build/predictions-run --report doc/predictions.md`.

| Figure | Predicted | Simulated | Error | Result |
|---|---|---|---|---|
| MP0 gm | 1.4038e-5 S | 1.4042e-5 S | -0.0% | pass |
| MP0 ro | 3.1036e6 Ohm | 3.1384e6 Ohm | -1.1% | pass |
| MP0C gm | 1.8075e-5 S | 1.8073e-5 S | +0.0% | pass |
| MP0C ro | 1.6869e7 Ohm | 1.7932e7 Ohm | -5.9% | pass |
| MSRC gm | 5.6153e-6 S | 5.6205e-6 S | -0.1% | pass |
| MSRC ro | 7.7591e6 Ohm | 8.0751e6 Ohm | -3.9% | pass |
| MCAS gm | 7.2027e-6 S | 7.2058e-6 S | -0.0% | pass |
| MCAS ro | 5.6386e7 Ohm | 5.6306e7 Ohm | +0.1% | pass |
| MPCB gm | 1.1271e-5 S | 1.1270e-5 S | +0.0% | pass |
| MPCB ro | 4.3380e7 Ohm | 4.5908e7 Ohm | -5.5% | pass |
| M1 gm | 2.2342e-4 S | 2.2339e-4 S | +0.0% | pass |
| M1 ro | 9.4175e4 Ohm | 9.8665e4 Ohm | -4.6% | pass |
| M2 gm | 2.2342e-4 S | 2.2357e-4 S | -0.1% | pass |
| M2 ro | 9.4175e4 Ohm | 9.8454e4 Ohm | -4.3% | pass |
| MTAIL gm | 4.9011e-4 S | 4.8761e-4 S | +0.5% | pass |
| MTAIL ro | 2.4223e5 Ohm | 2.5074e5 Ohm | -3.4% | pass |
| M3 gm | 2.8099e-4 S | 2.9416e-4 S | -4.5% | pass |
| M3 ro | 1.2282e5 Ohm | 1.0557e5 Ohm | +16.3% | pass |
| M4 gm | 2.8099e-4 S | 2.9444e-4 S | -4.6% | pass |
| M4 ro | 1.2282e5 Ohm | 1.0780e5 Ohm | +13.9% | pass |
| M5 gm | 1.1502e-4 S | 1.3164e-4 S | -12.6% | pass |
| M5 ro | 4.1738e5 Ohm | 4.0234e5 Ohm | +3.7% | pass |
| M6 gm | 1.1449e-4 S | 1.3134e-4 S | -12.8% | pass |
| M6 ro | 5.0899e5 Ohm | 4.3636e5 Ohm | +16.6% | pass |
| M7 gm | 1.5373e-4 S | 1.8026e-4 S | -14.7% | pass |
| M7 ro | 5.8856e5 Ohm | 5.1002e5 Ohm | +15.4% | pass |
| M8 gm | 1.5308e-4 S | 1.8004e-4 S | -15.0% | pass |
| M8 ro | 6.2129e5 Ohm | 5.2459e5 Ohm | +18.4% | pass |
| M9 gm | 1.5381e-4 S | 1.7484e-4 S | -12.0% | pass |
| M9 ro | 7.1741e5 Ohm | 6.3617e5 Ohm | +12.8% | pass |
| M10 gm | 1.5381e-4 S | 1.7485e-4 S | -12.0% | pass |
| M10 ro | 7.1741e5 Ohm | 6.3632e5 Ohm | +12.7% | pass |
| MPB gm | 1.5020e-4 S | 1.5574e-4 S | -3.6% | pass |
| MPB ro | 8.6327e5 Ohm | 8.4044e5 Ohm | +2.7% | pass |
| MPNS gm | 1.5498e-4 S | 1.6227e-4 S | -4.5% | pass |
| MPNS ro | 9.7898e5 Ohm | 9.2964e5 Ohm | +5.3% | pass |
| MNS gm | 1.2879e-4 S | 1.3321e-4 S | -3.3% | pass |
| MNS ro | 8.8634e5 Ohm | 8.7958e5 Ohm | +0.8% | pass |
| MPC2 gm | 8.4384e-6 S | 8.4334e-6 S | +0.1% | pass |
| MPC2 ro | 5.8072e7 Ohm | 6.2820e7 Ohm | -7.6% | pass |
| MOUT gm | 9.8111e-4 S | 1.0204e-3 S | -3.8% | pass |
| MOUT ro | 3.2241e4 Ohm | 3.0977e4 Ohm | +4.1% | pass |
| MSINK gm | 1.2980e-3 S | 1.3438e-3 S | -3.4% | pass |
| MSINK ro | 9.4764e4 Ohm | 9.2467e4 Ohm | +2.5% | pass |
| MB0 gm | 2.0049e-5 S | 1.9953e-5 S | +0.5% | pass |
| MB0 ro | 5.5118e6 Ohm | 5.8909e6 Ohm | -6.4% | pass |
| MB0C gm | 2.0049e-5 S | 2.0562e-5 S | -2.5% | pass |
| MB0C ro | 5.5118e6 Ohm | 5.7331e6 Ohm | -3.9% | pass |
| MB1 gm | 2.0049e-5 S | 1.9957e-5 S | +0.5% | pass |
| MB1 ro | 5.5118e6 Ohm | 5.8929e6 Ohm | -6.5% | pass |
| MB1C gm | 1.9932e-5 S | 2.0499e-5 S | -2.8% | pass |
| MB1C ro | 5.9793e6 Ohm | 5.9824e6 Ohm | -0.1% | pass |
| MB2 gm | 2.0049e-5 S | 1.9956e-5 S | +0.5% | pass |
| MB2 ro | 5.5118e6 Ohm | 5.8923e6 Ohm | -6.5% | pass |
| MB2C gm | 1.9959e-5 S | 2.0519e-5 S | -2.7% | pass |
| MB2C ro | 5.8852e6 Ohm | 5.9115e6 Ohm | -0.4% | pass |
| MB3 gm | 2.0995e-4 S | 2.1745e-4 S | -3.5% | pass |
| MB3 ro | 6.0610e5 Ohm | 6.1427e5 Ohm | -1.3% | pass |
| MB4 gm | 2.1263e-5 S | 2.1341e-5 S | -0.4% | pass |
| MB4 ro | 5.9189e6 Ohm | 6.1270e6 Ohm | -3.4% | pass |
| ramp source R_out | 3.2153e9 Ohm | 3.2189e9 Ohm | -0.1% | pass |
| buffer DC gain | 1.3006e4 V/V | 1.4533e4 V/V | -10.5% | pass |
| MA8 gm | 1.4039e-5 S | 1.4027e-5 S | +0.1% | pass |
| MA8 ro | 1.6553e7 Ohm | 1.6730e7 Ohm | -1.1% | pass |
| MA5 gm | 1.1230e-4 S | 1.1237e-4 S | -0.1% | pass |
| MA5 ro | 2.1066e6 Ohm | 2.1527e6 Ohm | -2.1% | pass |
| MA1 gm | 6.0315e-5 S | 6.0308e-5 S | +0.0% | pass |
| MA1 ro | 4.2175e6 Ohm | 4.2380e6 Ohm | -0.5% | pass |
| MA2 gm | 6.0322e-5 S | 6.0395e-5 S | -0.1% | pass |
| MA2 ro | 4.1785e6 Ohm | 4.2126e6 Ohm | -0.8% | pass |
| MA3 gm | 6.8529e-5 S | 6.8279e-5 S | +0.4% | pass |
| MA3 ro | 3.1830e6 Ohm | 3.1514e6 Ohm | +1.0% | pass |
| MA4 gm | 6.8526e-5 S | 6.8351e-5 S | +0.3% | pass |
| MA4 ro | 3.2176e6 Ohm | 3.1694e6 Ohm | +1.5% | pass |
| MA6 gm | 5.1469e-4 S | 5.2242e-4 S | -1.5% | pass |
| MA6 ro | 4.4527e5 Ohm | 4.2865e5 Ohm | +3.9% | pass |
| MA7 gm | 4.4830e-4 S | 4.5736e-4 S | -2.0% | pass |
| MA7 ro | 6.2188e5 Ohm | 6.1425e5 Ohm | +1.2% | pass |
| AMU op-amp DC gain | 1.4645e4 V/V | 1.4292e4 V/V | +2.5% | pass |
| MRST gm and ro (a switch, off at the operating point) | | | | skipped |
| AMU switches and logic gm and ro (118 devices, off or at a rail at the operating point) | | | | skipped |
prediction check PASS: 79 of 79 figures within 25%
