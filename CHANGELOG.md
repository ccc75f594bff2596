# Changelog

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
