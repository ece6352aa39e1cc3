# Bench ring on the extracted ring: band 0's first run too short

**Seen.** The first runs of bench ring on the drawn ring's extraction (signoff sim of bench ring
at tt and at ss with the ring's layout key, the layout of 2026-12-22 18:58 UTC and the bias as
committed then; scratch copy of the tree, 2026-12-22 19:05-19:10 UTC) stopped at once: "band 0: 3
whole cycles found, at least 4 needed". The extracted ring runs at about 0.69 of its bare
schematic at tt (band 0 from 147 to 410 MHz, band 7 from 422 to 1103 MHz, against 213-1615 MHz
over all bands on the schematic), and band 0's fast end, the bench's first run, is guessed at
1 GHz: its run, set for SETTLE_CYCLES + MEASURE_CYCLES cycles of the guess, held too few cycles
of the real ring to measure a frequency, and run_point retried only once a frequency had been
measured.

**Fix.** run_point runs a point up to RUN_POINT_TRIES times: from the measured frequency where one
was measured (as before), and at half its guess where the run held too few cycles to measure
any. The same scratch runs then measured every band at tt and ss. The bench's later runs take
their guesses from the band below, so only that first run needed it.
