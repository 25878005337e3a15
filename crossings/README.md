# Range crossings

The three sign-off corners pair slow silicon with low supply, cold and high passives, and fast silicon with high supply, heat and low passives. The supply range (1.7 to 1.9 V) and the temperature range (-40 to 85 C) also allow other pairings, so the short block benches are run once more at four crossings of those ranges. This run is kept out of CI, because CI runs every configuration in signoff/.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_typical_rc | ss | 1.7 V | -40 C | typical |
| ff_hot_low_supply | ff | 1.7 V | 85 C | low |
| ss_low_rc | ss | 1.7 V | -40 C | low |
| ff_high_rc | ff | 1.9 V | 85 C | high |

## Running it

You start the run with `make crossings`, which builds the project as `make all` does and then runs `signoff run crossings/ovecal_crossings.toml -j 2`. The benches are startup, bootsw, comparator, cdac, cmpdac and ddac, judged against the same rows as in the sign-off configuration. On 2 cores the run takes about 21 minutes. The target fails unless the verdict is SIGNOFF PASS, and the tables and each run's deck and log are left in build/signoff/ovecal_crossings/.

## Results

The run below was made on 2026-12-23 with `make crossings` on commit 2718005. Every figure comes from the schematic netlists of the leaf cells with the extracted capacitor array (capacitance only). The verdict was SIGNOFF FAIL, with one row missed at two crossings.

| Bench | Figure | Bound | ss_cold_typical_rc | ff_hot_low_supply | ss_low_rc | ff_high_rc | Status |
|---|---|---|---|---|---|---|---|
| startup | cycles | at most 2 | 1 | 1 | 1 | 1 | met |
| bootsw | ron_ohm | at most 250 | 147 | 166 | 153 | 144 | met |
| bootsw | track_error_mv | at most 0.44 | 0.000705 | 0.00299 | 0.000702 | 0.00246 | met |
| bootsw | stress_ns | at most 0.5 | 0.149 | 0.0587 | 0.103 | 0.229 | met |
| comparator | decide_ns | at most 5 | 2.52 | 1.40 | 2.45 | 1.40 | met |
| comparator | noise_uv | at most 500 | 178 | 262 | 185 | 245 | met |
| cdac | settle_w0 | at most 0.25 | 0.00482 | 0.00363 | 0.00584 | 0.00448 | met |
| cmpdac | swing_w0 | at most 0.1 | 0.0502 | 0.580 | 0.0470 | 0.410 | missed at ff_hot_low_supply and ff_high_rc |
| ddac | off_level_mv | at most 1 | 0.000770 | 0.000662 | 0.000752 | 0.000362 | met |

The miss is the comparator threshold on the DAC (the analog core with its bottom-plate drivers and comparator). On fast silicon the threshold moves by 0.69 mV at ff_hot_low_supply (from -0.335 mV with the top bits clear to +0.353 mV with them set) and by 0.49 mV at ff_high_rc, against a smallest weight of 1.19 mV. At both slow crossings it moves by less than 0.06 mV.
