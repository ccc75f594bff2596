# Changelog

## 1.1, 2026-12-26

Release 1.1 adds the gain-16 range that the specification announces, with the offset of the OTA sampled in the gain-16 sample phase.

- The array has sixteen 0.25 pF units a side in three groups, so that gains 1, 4 and 16 are ratios of identical units. The total of 4.00 pF a side, and with it the sampled kT/C and the input load, is unchanged.
- A new pin RANGE16 selects gain 16 whatever RANGE is. pga_ctrl registers it with RANGE at the rising edge of PHI1, and the lines that PHI1 or PHI1E gate use copies of those phases delayed past the registers, so that no switch line pulses on a range change.
- In the gain-16 sample phase the OTA runs as a unity-gain buffer through autozero switches, with a 3.5 pF capacitor across the outputs to limit its noise, and the second sense pair of cmfb_sc holds the output common mode at VCMI.
- With RANGE16 low every switch line moves as in release 1.0, and the locked rows of gains 1 and 4 keep their limits.
- The gain-16 rows are the project's own, since the specification gives no gain-16 limits. `signoff/pending` gives those that are not met.
- The port and timing tables name the SAR load that the settling figures and the gain-1 phase margin hold with, 2 pF a side that tracks from the rise of PHI2 and holds its last sample until then. Without it the gain-1 loop's phase margin falls below 60 degrees.

## 1.0, 2026-12-25

The first release of lipfold-pga, with gain 1 and gain 4 by the RANGE pin.

- The core, ota_main with its four boosters, is drawn with mirrored input routes. Every coupling of INP and INN matches its mirror (core_coupling_mismatch), and a 100 mV VDDA step during PHI2 moves the held gain-4 sample by under 0.005 LSB (supply_step).
- The layout scripts take every size from the cell netlists, so a size is typed once.
- The model runs the gain-4 step through a large-signal half circuit whose parameters come from its own simulations. Its settling still misses the transistors' by more than 15% at three corners, which the pending list gives.
- `make boost-sweep` runs on the extracted core at any bias scale, and its nominal point equals the pole_zero bench.
- The held network of the .ac and .noise benches holds the gain-4 shorted bottom plates and the top-plate common mode against leakage, through new pins BP1 and BN1 of sc_array.
- `make offset` compares the core's offset on the schematic and the extracted core.
- `make datasheet` names the whole run by the revision that `make test` records.
- The gate rating of the level shifters above VDDA = 3.3 V stays a known exception.
