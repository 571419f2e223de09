# Shortfall list

The one list of what Kuplet has not yet met: every missed figure, and every part of the brief
(cell, proof, planted fault) not yet built and passing. CI prints it at the end of every run; no
release is cut while it holds a row. A row is added only by the check that measured the miss (its
id is the check's), and deleted when the figure is met: the checks fail on a missed figure that
is not listed and on a listed figure that is now met. The `brief/` rows are the parts of
`brief.tcl`, judged by `tcl/brief.tcl` after every other job of `make test`: a part is met when
every job that proves it ran and passed.

| id | figure | measured | since |
|----|--------|----------|-------|
| dcvs_and2_1/delay/tt/A-X/fall | X no slower than 1.25x and2_1 (A-X fall, tt, 5 fF, 100 ps ramp) | 272.8 ps vs 201.9 ps bound (1.69x of 161.5 ps) | 2026-12-16 |
| dcvs_and2_1/delay/tt/A-X/rise | X no slower than 1.25x and2_1 (A-X rise, tt, 5 fF, 100 ps ramp) | 190.0 ps vs 177.7 ps bound (1.34x of 142.1 ps) | 2026-12-16 |
| dcvs_and2_1/delay/tt/A-Y/fall | Y no slower than 1.25x nand2_1 (A-Y fall, tt, 5 fF, 100 ps ramp) | 262.3 ps vs 86.6 ps bound (3.78x of 69.3 ps) | 2026-12-16 |
| dcvs_and2_1/delay/tt/A-Y/rise | Y no slower than 1.25x nand2_1 (A-Y rise, tt, 5 fF, 100 ps ramp) | 192.5 ps vs 116.5 ps bound (2.07x of 93.2 ps) | 2026-12-16 |
| dcvs_and2_1/delay/tt/B-X/fall | X no slower than 1.25x and2_1 (B-X fall, tt, 5 fF, 100 ps ramp) | 291.9 ps vs 220.1 ps bound (1.66x of 176.1 ps) | 2026-12-16 |
| dcvs_and2_1/delay/tt/B-X/rise | X no slower than 1.25x and2_1 (B-X rise, tt, 5 fF, 100 ps ramp) | 196.4 ps vs 180.5 ps bound (1.36x of 144.4 ps) | 2026-12-16 |
| dcvs_and2_1/delay/tt/B-Y/fall | Y no slower than 1.25x nand2_1 (B-Y fall, tt, 5 fF, 100 ps ramp) | 269.0 ps vs 89.5 ps bound (3.76x of 71.6 ps) | 2026-12-16 |
| dcvs_and2_1/delay/tt/B-Y/rise | Y no slower than 1.25x nand2_1 (B-Y rise, tt, 5 fF, 100 ps ramp) | 191.8 ps vs 128.6 ps bound (1.86x of 102.8 ps) | 2026-12-16 |
| dcvs_and2_1/delay/ss/A-X/fall | X no slower than 1.25x and2_1 (A-X fall, ss, 5 fF, 100 ps ramp) | 404.6 ps vs 309.0 ps bound (1.64x of 247.2 ps) | 2026-12-16 |
| dcvs_and2_1/delay/ss/A-X/rise | X no slower than 1.25x and2_1 (A-X rise, ss, 5 fF, 100 ps ramp) | 313.5 ps vs 272.3 ps bound (1.44x of 217.8 ps) | 2026-12-16 |
| dcvs_and2_1/delay/ss/A-Y/fall | Y no slower than 1.25x nand2_1 (A-Y fall, ss, 5 fF, 100 ps ramp) | 430.8 ps vs 128.4 ps bound (4.19x of 102.7 ps) | 2026-12-16 |
| dcvs_and2_1/delay/ss/A-Y/rise | Y no slower than 1.25x nand2_1 (A-Y rise, ss, 5 fF, 100 ps ramp) | 276.5 ps vs 151.8 ps bound (2.28x of 121.4 ps) | 2026-12-16 |
| dcvs_and2_1/delay/ss/B-X/fall | X no slower than 1.25x and2_1 (B-X fall, ss, 5 fF, 100 ps ramp) | 429.9 ps vs 337.3 ps bound (1.59x of 269.8 ps) | 2026-12-16 |
| dcvs_and2_1/delay/ss/B-X/rise | X no slower than 1.25x and2_1 (B-X rise, ss, 5 fF, 100 ps ramp) | 328.6 ps vs 281.1 ps bound (1.46x of 224.9 ps) | 2026-12-16 |
| dcvs_and2_1/delay/ss/B-Y/fall | Y no slower than 1.25x nand2_1 (B-Y fall, ss, 5 fF, 100 ps ramp) | 446.3 ps vs 135.2 ps bound (4.13x of 108.2 ps) | 2026-12-16 |
| dcvs_and2_1/delay/ss/B-Y/rise | Y no slower than 1.25x nand2_1 (B-Y rise, ss, 5 fF, 100 ps ramp) | 274.1 ps vs 167.8 ps bound (2.04x of 134.2 ps) | 2026-12-16 |
| dcvs_and2_1/delay/ff/A-X/fall | X no slower than 1.25x and2_1 (A-X fall, ff, 5 fF, 100 ps ramp) | 201.0 ps vs 149.8 ps bound (1.68x of 119.8 ps) | 2026-12-17 |
| dcvs_and2_1/delay/ff/A-Y/fall | Y no slower than 1.25x nand2_1 (A-Y fall, ff, 5 fF, 100 ps ramp) | 179.0 ps vs 63.6 ps bound (3.52x of 50.9 ps) | 2026-12-17 |
| dcvs_and2_1/delay/ff/A-Y/rise | Y no slower than 1.25x nand2_1 (A-Y rise, ff, 5 fF, 100 ps ramp) | 152.0 ps vs 101.9 ps bound (1.86x of 81.5 ps) | 2026-12-17 |
| dcvs_and2_1/delay/ff/B-X/fall | X no slower than 1.25x and2_1 (B-X fall, ff, 5 fF, 100 ps ramp) | 215.9 ps vs 163.0 ps bound (1.66x of 130.4 ps) | 2026-12-17 |
| dcvs_and2_1/delay/ff/B-X/rise | X no slower than 1.25x and2_1 (B-X rise, ff, 5 fF, 100 ps ramp) | 137.8 ps vs 137.0 ps bound (1.26x of 109.6 ps) | 2026-12-17 |
| dcvs_and2_1/delay/ff/B-Y/fall | Y no slower than 1.25x nand2_1 (B-Y fall, ff, 5 fF, 100 ps ramp) | 181.7 ps vs 64.8 ps bound (3.50x of 51.9 ps) | 2026-12-17 |
| dcvs_and2_1/delay/ff/B-Y/rise | Y no slower than 1.25x nand2_1 (B-Y rise, ff, 5 fF, 100 ps ramp) | 151.8 ps vs 112.7 ps bound (1.68x of 90.2 ps) | 2026-12-17 |
| dcvs_mux2_1/area | at most 17 sites (kit pair: mux2_1 9 + mux2i_1 8) | 20 sites | 2026-12-17 |
| dcvs_mux2_1/delay/tt/A0-X/rise | X no slower than 1.00x mux2_1 (A0-X rise, tt, 5 fF, 100 ps ramp) | 226.6 ps vs 160.0 ps bound (1.42x of 160.0 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/tt/A0-Y/fall | Y no slower than 1.25x mux2i_1 (A0-Y fall, tt, 5 fF, 100 ps ramp) | 283.2 ps vs 105.4 ps bound (3.36x of 84.3 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/tt/A0-Y/rise | Y no slower than 1.25x mux2i_1 (A0-Y rise, tt, 5 fF, 100 ps ramp) | 300.0 ps vs 234.3 ps bound (1.60x of 187.5 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/tt/A1-X/rise | X no slower than 1.00x mux2_1 (A1-X rise, tt, 5 fF, 100 ps ramp) | 225.8 ps vs 160.0 ps bound (1.41x of 160.0 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/tt/A1-Y/fall | Y no slower than 1.25x mux2i_1 (A1-Y fall, tt, 5 fF, 100 ps ramp) | 282.1 ps vs 110.0 ps bound (3.21x of 88.0 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/tt/A1-Y/rise | Y no slower than 1.25x mux2i_1 (A1-Y rise, tt, 5 fF, 100 ps ramp) | 297.6 ps vs 229.9 ps bound (1.62x of 183.9 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/tt/S-X/rise/negative_unate | X no slower than 1.00x mux2_1 (S-X rise, negative_unate, A0=1 A1=0, tt, 5 fF, 100 ps ramp) | 266.3 ps vs 240.1 ps bound (1.11x of 240.1 ps) | 2026-12-18 |
| dcvs_mux2_1/delay/tt/S-X/rise/positive_unate | X no slower than 1.00x mux2_1 (S-X rise, positive_unate, A0=0 A1=1, tt, 5 fF, 100 ps ramp) | 177.7 ps vs 162.1 ps bound (1.10x of 162.1 ps) | 2026-12-18 |
| dcvs_mux2_1/delay/tt/S-Y/fall/negative_unate | Y no slower than 1.25x mux2i_1 (S-Y fall, negative_unate, A0=0 A1=1, tt, 5 fF, 100 ps ramp) | 222.1 ps vs 114.1 ps bound (2.43x of 91.3 ps) | 2026-12-18 |
| dcvs_mux2_1/delay/tt/S-Y/fall/positive_unate | Y no slower than 1.25x mux2i_1 (S-Y fall, positive_unate, A0=1 A1=0, tt, 5 fF, 100 ps ramp) | 309.9 ps vs 186.2 ps bound (2.08x of 148.9 ps) | 2026-12-18 |
| dcvs_mux2_1/delay/tt/S-Y/rise/negative_unate | Y no slower than 1.25x mux2i_1 (S-Y rise, negative_unate, A0=0 A1=1, tt, 5 fF, 100 ps ramp) | 265.7 ps vs 263.8 ps bound (1.26x of 211.0 ps) | 2026-12-18 |
| dcvs_mux2_1/delay/ss/A0-X/rise | X no slower than 1.00x mux2_1 (A0-X rise, ss, 5 fF, 100 ps ramp) | 338.6 ps vs 251.6 ps bound (1.35x of 251.6 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/ss/A0-Y/fall | Y no slower than 1.25x mux2i_1 (A0-Y fall, ss, 5 fF, 100 ps ramp) | 458.5 ps vs 154.2 ps bound (3.72x of 123.3 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/ss/A0-Y/rise | Y no slower than 1.25x mux2i_1 (A0-Y rise, ss, 5 fF, 100 ps ramp) | 439.2 ps vs 328.0 ps bound (1.67x of 262.4 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/ss/A1-X/rise | X no slower than 1.00x mux2_1 (A1-X rise, ss, 5 fF, 100 ps ramp) | 339.3 ps vs 251.8 ps bound (1.35x of 251.8 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/ss/A1-Y/fall | Y no slower than 1.25x mux2i_1 (A1-Y fall, ss, 5 fF, 100 ps ramp) | 458.7 ps vs 162.0 ps bound (3.54x of 129.6 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/ss/A1-Y/rise | Y no slower than 1.25x mux2i_1 (A1-Y rise, ss, 5 fF, 100 ps ramp) | 435.5 ps vs 324.4 ps bound (1.68x of 259.5 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/ss/S-X/rise/negative_unate | X no slower than 1.00x mux2_1 (S-X rise, negative_unate, A0=1 A1=0, ss, 5 fF, 100 ps ramp) | 393.0 ps vs 382.2 ps bound (1.03x of 382.2 ps) | 2026-12-18 |
| dcvs_mux2_1/delay/ss/S-X/rise/positive_unate | X no slower than 1.00x mux2_1 (S-X rise, positive_unate, A0=0 A1=1, ss, 5 fF, 100 ps ramp) | 262.4 ps vs 258.5 ps bound (1.02x of 258.5 ps) | 2026-12-18 |
| dcvs_mux2_1/delay/ss/S-Y/fall/negative_unate | Y no slower than 1.25x mux2i_1 (S-Y fall, negative_unate, A0=0 A1=1, ss, 5 fF, 100 ps ramp) | 369.6 ps vs 172.2 ps bound (2.68x of 137.7 ps) | 2026-12-18 |
| dcvs_mux2_1/delay/ss/S-Y/fall/positive_unate | Y no slower than 1.25x mux2i_1 (S-Y fall, positive_unate, A0=1 A1=0, ss, 5 fF, 100 ps ramp) | 499.2 ps vs 269.2 ps bound (2.32x of 215.3 ps) | 2026-12-18 |
| dcvs_mux2_1/delay/ss/S-Y/rise/negative_unate | Y no slower than 1.25x mux2i_1 (S-Y rise, negative_unate, A0=0 A1=1, ss, 5 fF, 100 ps ramp) | 395.8 ps vs 367.9 ps bound (1.34x of 294.3 ps) | 2026-12-18 |
| dcvs_mux2_1/delay/ff/A0-X/rise | X no slower than 1.00x mux2_1 (A0-X rise, ff, 5 fF, 100 ps ramp) | 169.5 ps vs 120.2 ps bound (1.41x of 120.2 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/ff/A0-Y/fall | Y no slower than 1.25x mux2i_1 (A0-Y fall, ff, 5 fF, 100 ps ramp) | 195.8 ps vs 78.4 ps bound (3.12x of 62.7 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/ff/A0-Y/rise | Y no slower than 1.25x mux2i_1 (A0-Y rise, ff, 5 fF, 100 ps ramp) | 235.8 ps vs 190.8 ps bound (1.54x of 152.7 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/ff/A1-X/rise | X no slower than 1.00x mux2_1 (A1-X rise, ff, 5 fF, 100 ps ramp) | 168.3 ps vs 120.2 ps bound (1.40x of 120.2 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/ff/A1-Y/fall | Y no slower than 1.25x mux2i_1 (A1-Y fall, ff, 5 fF, 100 ps ramp) | 194.3 ps vs 81.2 ps bound (2.99x of 64.9 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/ff/A1-Y/rise | Y no slower than 1.25x mux2i_1 (A1-Y rise, ff, 5 fF, 100 ps ramp) | 234.8 ps vs 186.8 ps bound (1.57x of 149.4 ps) | 2026-12-17 |
| dcvs_mux2_1/delay/ff/S-X/rise/negative_unate | X no slower than 1.00x mux2_1 (S-X rise, negative_unate, A0=1 A1=0, ff, 5 fF, 100 ps ramp) | 202.4 ps vs 179.7 ps bound (1.13x of 179.7 ps) | 2026-12-18 |
| dcvs_mux2_1/delay/ff/S-X/rise/positive_unate | X no slower than 1.00x mux2_1 (S-X rise, positive_unate, A0=0 A1=1, ff, 5 fF, 100 ps ramp) | 136.3 ps vs 120.4 ps bound (1.13x of 120.4 ps) | 2026-12-18 |
| dcvs_mux2_1/delay/ff/S-Y/fall/negative_unate | Y no slower than 1.25x mux2i_1 (S-Y fall, negative_unate, A0=0 A1=1, ff, 5 fF, 100 ps ramp) | 149.7 ps vs 81.9 ps bound (2.28x of 65.5 ps) | 2026-12-18 |
| dcvs_mux2_1/delay/ff/S-Y/fall/positive_unate | Y no slower than 1.25x mux2i_1 (S-Y fall, positive_unate, A0=1 A1=0, ff, 5 fF, 100 ps ramp) | 215.3 ps vs 144.5 ps bound (1.86x of 115.6 ps) | 2026-12-18 |
| dcvs_xor2_1/area | at most 14 sites (kit pair: xnor2_1 7 + xor2_1 7) | 15 sites | 2026-12-17 |
| dcvs_xor2_1/delay/tt/A-X/fall/negative_unate | X no slower than 1.25x xor2_1 (A-X fall, negative_unate, B=1, tt, 5 fF, 100 ps ramp) | 245.8 ps vs 106.5 ps bound (2.89x of 85.2 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/tt/A-X/fall/positive_unate | X no slower than 1.25x xor2_1 (A-X fall, positive_unate, B=0, tt, 5 fF, 100 ps ramp) | 301.8 ps vs 228.1 ps bound (1.65x of 182.4 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/tt/A-X/rise/negative_unate | X no slower than 1.25x xor2_1 (A-X rise, negative_unate, B=1, tt, 5 fF, 100 ps ramp) | 305.4 ps vs 263.9 ps bound (1.45x of 211.1 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/tt/A-Y/fall/negative_unate | Y no slower than 1.25x xnor2_1 (A-Y fall, negative_unate, B=0, tt, 5 fF, 100 ps ramp) | 258.7 ps vs 107.5 ps bound (3.01x of 86.0 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/tt/A-Y/fall/positive_unate | Y no slower than 1.25x xnor2_1 (A-Y fall, positive_unate, B=1, tt, 5 fF, 100 ps ramp) | 302.2 ps vs 182.8 ps bound (2.07x of 146.3 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/tt/A-Y/rise/negative_unate | Y no slower than 1.25x xnor2_1 (A-Y rise, negative_unate, B=0, tt, 5 fF, 100 ps ramp) | 311.7 ps vs 244.0 ps bound (1.60x of 195.2 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/tt/A-Y/rise/positive_unate | Y no slower than 1.25x xnor2_1 (A-Y rise, positive_unate, B=1, tt, 5 fF, 100 ps ramp) | 211.3 ps vs 176.4 ps bound (1.50x of 141.1 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/tt/B-X/fall/negative_unate | X no slower than 1.25x xor2_1 (B-X fall, negative_unate, A=1, tt, 5 fF, 100 ps ramp) | 180.8 ps vs 102.5 ps bound (2.20x of 82.0 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/tt/B-X/fall/positive_unate | X no slower than 1.25x xor2_1 (B-X fall, positive_unate, A=0, tt, 5 fF, 100 ps ramp) | 279.3 ps vs 205.6 ps bound (1.70x of 164.5 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/tt/B-X/rise/negative_unate | X no slower than 1.25x xor2_1 (B-X rise, negative_unate, A=1, tt, 5 fF, 100 ps ramp) | 256.5 ps vs 248.0 ps bound (1.29x of 198.4 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/tt/B-Y/fall/negative_unate | Y no slower than 1.25x xnor2_1 (B-Y fall, negative_unate, A=0, tt, 5 fF, 100 ps ramp) | 197.7 ps vs 100.0 ps bound (2.47x of 80.0 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/tt/B-Y/fall/positive_unate | Y no slower than 1.25x xnor2_1 (B-Y fall, positive_unate, A=1, tt, 5 fF, 100 ps ramp) | 280.3 ps vs 185.0 ps bound (1.89x of 148.0 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/tt/B-Y/rise/negative_unate | Y no slower than 1.25x xnor2_1 (B-Y rise, negative_unate, A=0, tt, 5 fF, 100 ps ramp) | 266.7 ps vs 224.7 ps bound (1.48x of 179.7 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ss/A-X/fall/negative_unate | X no slower than 1.25x xor2_1 (A-X fall, negative_unate, B=1, ss, 5 fF, 100 ps ramp) | 393.8 ps vs 163.4 ps bound (3.01x of 130.7 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ss/A-X/fall/positive_unate | X no slower than 1.25x xor2_1 (A-X fall, positive_unate, B=0, ss, 5 fF, 100 ps ramp) | 488.0 ps vs 333.0 ps bound (1.83x of 266.4 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ss/A-X/rise/negative_unate | X no slower than 1.25x xor2_1 (A-X rise, negative_unate, B=1, ss, 5 fF, 100 ps ramp) | 445.6 ps vs 370.3 ps bound (1.50x of 296.3 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ss/A-Y/fall/negative_unate | Y no slower than 1.25x xnor2_1 (A-Y fall, negative_unate, B=0, ss, 5 fF, 100 ps ramp) | 411.7 ps vs 162.6 ps bound (3.17x of 130.0 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ss/A-Y/fall/positive_unate | Y no slower than 1.25x xnor2_1 (A-Y fall, positive_unate, B=1, ss, 5 fF, 100 ps ramp) | 490.1 ps vs 260.2 ps bound (2.35x of 208.1 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ss/A-Y/rise/negative_unate | Y no slower than 1.25x xnor2_1 (A-Y rise, negative_unate, B=0, ss, 5 fF, 100 ps ramp) | 454.6 ps vs 343.3 ps bound (1.66x of 274.7 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ss/A-Y/rise/positive_unate | Y no slower than 1.25x xnor2_1 (A-Y rise, positive_unate, B=1, ss, 5 fF, 100 ps ramp) | 313.8 ps vs 258.5 ps bound (1.52x of 206.8 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ss/B-X/fall/negative_unate | X no slower than 1.25x xor2_1 (B-X fall, negative_unate, A=1, ss, 5 fF, 100 ps ramp) | 297.8 ps vs 155.1 ps bound (2.40x of 124.1 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ss/B-X/fall/positive_unate | X no slower than 1.25x xor2_1 (B-X fall, positive_unate, A=0, ss, 5 fF, 100 ps ramp) | 446.0 ps vs 301.7 ps bound (1.85x of 241.3 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ss/B-X/rise/negative_unate | X no slower than 1.25x xor2_1 (B-X rise, negative_unate, A=1, ss, 5 fF, 100 ps ramp) | 371.8 ps vs 346.9 ps bound (1.34x of 277.5 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ss/B-Y/fall/negative_unate | Y no slower than 1.25x xnor2_1 (B-Y fall, negative_unate, A=0, ss, 5 fF, 100 ps ramp) | 328.3 ps vs 152.0 ps bound (2.70x of 121.6 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ss/B-Y/fall/positive_unate | Y no slower than 1.25x xnor2_1 (B-Y fall, positive_unate, A=1, ss, 5 fF, 100 ps ramp) | 444.7 ps vs 264.5 ps bound (2.10x of 211.6 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ss/B-Y/rise/negative_unate | Y no slower than 1.25x xnor2_1 (B-Y rise, negative_unate, A=0, ss, 5 fF, 100 ps ramp) | 391.1 ps vs 316.3 ps bound (1.55x of 253.0 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ff/A-X/fall/negative_unate | X no slower than 1.25x xor2_1 (A-X fall, negative_unate, B=1, ff, 5 fF, 100 ps ramp) | 171.3 ps vs 75.9 ps bound (2.82x of 60.8 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ff/A-X/fall/positive_unate | X no slower than 1.25x xor2_1 (A-X fall, positive_unate, B=0, ff, 5 fF, 100 ps ramp) | 210.1 ps vs 175.8 ps bound (1.49x of 140.6 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ff/A-X/rise/negative_unate | X no slower than 1.25x xor2_1 (A-X rise, negative_unate, B=1, ff, 5 fF, 100 ps ramp) | 241.2 ps vs 214.7 ps bound (1.40x of 171.7 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ff/A-Y/fall/negative_unate | Y no slower than 1.25x xnor2_1 (A-Y fall, negative_unate, B=0, ff, 5 fF, 100 ps ramp) | 180.9 ps vs 76.8 ps bound (2.94x of 61.4 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ff/A-Y/fall/positive_unate | Y no slower than 1.25x xnor2_1 (A-Y fall, positive_unate, B=1, ff, 5 fF, 100 ps ramp) | 209.8 ps vs 144.9 ps bound (1.81x of 115.9 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ff/A-Y/rise/negative_unate | Y no slower than 1.25x xnor2_1 (A-Y rise, negative_unate, B=0, ff, 5 fF, 100 ps ramp) | 245.6 ps vs 199.4 ps bound (1.54x of 159.5 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ff/A-Y/rise/positive_unate | Y no slower than 1.25x xnor2_1 (A-Y rise, positive_unate, B=1, ff, 5 fF, 100 ps ramp) | 157.4 ps vs 137.2 ps bound (1.43x of 109.8 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ff/B-X/fall/negative_unate | X no slower than 1.25x xor2_1 (B-X fall, negative_unate, A=1, ff, 5 fF, 100 ps ramp) | 123.3 ps vs 73.8 ps bound (2.09x of 59.0 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ff/B-X/fall/positive_unate | X no slower than 1.25x xor2_1 (B-X fall, positive_unate, A=0, ff, 5 fF, 100 ps ramp) | 195.6 ps vs 157.4 ps bound (1.55x of 125.9 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ff/B-Y/fall/negative_unate | Y no slower than 1.25x xnor2_1 (B-Y fall, negative_unate, A=0, ff, 5 fF, 100 ps ramp) | 132.9 ps vs 71.4 ps bound (2.33x of 57.1 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ff/B-Y/fall/positive_unate | Y no slower than 1.25x xnor2_1 (B-Y fall, positive_unate, A=1, ff, 5 fF, 100 ps ramp) | 196.6 ps vs 144.5 ps bound (1.70x of 115.6 ps) | 2026-12-18 |
| dcvs_xor2_1/delay/ff/B-Y/rise/negative_unate | Y no slower than 1.25x xnor2_1 (B-Y rise, negative_unate, A=0, ff, 5 fF, 100 ps ramp) | 203.2 ps vs 183.3 ps bound (1.39x of 146.6 ps) | 2026-12-18 |
| brief/sdff_1 | release-1 cell sdff_1: mux-D scan flip-flop, double height (5.44 um, unithddbl) | not built | 2026-12-17 |
| brief/dcvs_and2_2 | release-1 cell dcvs_and2_2 | not built | 2026-12-17 |
| brief/dcvs_and3_1 | release-1 cell dcvs_and3_1 | not built | 2026-12-17 |
| brief/dcvs_ao21_1 | release-1 cell dcvs_ao21_1 | not built | 2026-12-17 |
| brief/dcvs_xor2_2 | release-1 cell dcvs_xor2_2 | not built | 2026-12-17 |
| brief/dcvs_xor3_1 | release-1 cell dcvs_xor3_1 | not built | 2026-12-17 |
| brief/dcvs_maj3_1 | release-1 cell dcvs_maj3_1 | not built | 2026-12-17 |
| brief/dcvs_mux2_2 | release-1 cell dcvs_mux2_2 | not built | 2026-12-17 |
| brief/dcvs_mux4_1 | release-1 cell dcvs_mux4_1 | not built | 2026-12-17 |
| brief/sdff_2 | release-1 cell sdff_2 (double height) | not built | 2026-12-17 |
| brief/sdffr_1 | release-1 cell sdffr_1: scan flop with reset (double height) | not built | 2026-12-17 |
| brief/register | 8-bit scan-chained register with xor2 parity, routed in OpenROAD and signed off (both DRCs, LVS), gate-level simulation | not built | 2026-12-17 |
| brief/block/sequential | sequential cells in the routed block, with their Liberty arcs (rails check, post-route STA) | not built | 2026-12-17 |
| brief/release2/clocked-scan-flop | release 2: clocked-scan flop (system and scan clocks) | not built | 2026-12-17 |
| brief/release2/lssd-latch | release 2: LSSD double latch (system, A and B clocks) | not built | 2026-12-17 |
| brief/release2/enhanced-scan-flop | release 2: enhanced-scan flop (an extra latch holding a second vector) | not built | 2026-12-17 |
| brief/release2/current-mode-mux | release 2: current-mode mux (tail bias on met2, never on the shared rails) | not built | 2026-12-17 |
| brief/release2/current-mode-xor | release 2: current-mode xor (tail bias on met2, never on the shared rails) | not built | 2026-12-17 |
| brief/release2/monte-carlo | release 2: make target running 200-sample Monte Carlo of Tcq+Tsu (mean and sigma reported and compared, never a pass mark) | not built | 2026-12-17 |
| brief/proof/chain-111 | three extracted sdff_1 shift in 111, capture once, shift out, at tt and ss; Icarus agrees on the Verilog model | not built | 2026-12-17 |
| brief/proof/energy | switching energy compared with C*Vdd^2*f*alpha from the extracted capacitance | not built | 2026-12-17 |
| brief/fault/sdff_1-d-si-swap | planted fault: D and SI swapped on sdff_1, caught by LVS and by the chain | not built | 2026-12-17 |
| brief/ci/hour | make test rebuilds and signs off the whole library within 60 minutes on 2 cores | not built: no job holds the run to the hour (tests/run.tcl prints its wall and CPU seconds; nothing judges them) | 2026-12-19 |
