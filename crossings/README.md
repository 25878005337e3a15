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

The results of the last run are in the datasheet, under "Range crossings".
