# CI: the loop runs did not finish within their 60 minutes

Seen: the CI run of commit 0c9d7f3 stopped the loop bench at tt, 700 MHz, after 60 minutes
(signoff's time-out for the bench), so rows lock_tt and power had no figure and the sign-off
failed; the whole CI took 4155 s. The same run had taken about 30 to 45 minutes for each loop run
on the development machine.

Cause, as far as it is known: the loop deck kept every node's waveform (ngspice's default when a
deck names no `save`). A 300 ns scratch run of the closed-loop deck at tt held 1.05 GB at its end
against 0.79 GB with only the six vectors the bench reads (GNU time's maximum resident size),
so a 3 us run holds about 3.4 GB, and six loop runs beside the ring and divider benches hold
about 20 GB of the machine's 23 GiB. Whether CI's machine swapped was not seen (its log prints
neither memory nor the machine's size), and it may be slower as well.

Fix: the closed-loop deck saves only the vectors the bench reads; the loop bench's time-out is
180 minutes, and ngspice's own guard in the bench 4 hours (a guard against a hung process only:
each run's length is its stop time and maximum step); .ci/run prints the number of cores and the
memory first.
