# Shortfall list

The one list of figures Kuplet has not yet met. CI prints it at the end of every run; no release
is cut while it holds a row. A row is added only by the check that measured the miss (its id is
the check's), and deleted when the figure is met: the checks fail on a missed figure that is not
listed and on a listed figure that is now met.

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
