# Loop design: filter values and pump codes

Figures from `python3 benches/scaffold/scaffold.py` (run from the repository root): a Python
s-domain and sampled-loop calculation plus the behavioural ngspice bench
`benches/scaffold/loop_behav.sp`. The scaffold is not part of the IP. Its PFD, pump, VCO and divider
are ideal or behavioural. It only sets the loop's values before the transistor loop exists. Nothing
here is a transistor figure, and nothing here was run at ss or ff.

## Loop and signs

100 MHz reference -> tri-state PFD with a reset delay -> pump of current Icp (`up` pulls charge out
of vctrl toward vss, `dn` pushes it in) -> passive filter returned to vdd (R in series with C1 from
vctrl to vdd, C2 from vctrl to vdd) -> ring, f = f0 + Kvco (vctrl0 - vctrl), so the frequency rises as
vctrl falls -> divider by N = 4..7 -> feedback. The pump law is Icp = 10 uA (1 + code)/4, with code
0..15 (2.5 to 40 uA).

## Equations

Continuous-time type-II third-order loop. Phase is in cycles or radians alike, and Kvco is in Hz/V:

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2/(C1 + C2)))
    G(s) = Icp Kvco Z(s) / (N s)
    wz = 1/(R C1),   wp = wz (1 + b),   b = C1/C2

The phase margin is greatest at wc = sqrt(wz wp):

    PMmax = atan(sqrt(1 + b)) - atan(1/sqrt(1 + b))
    |G(j wc)| = 1   <=>   wc^2 = Icp Kvco sqrt(1 + b) / (N (C1 + C2)),   R = sqrt(1 + b)/(wc C1)

Sampled loop (F. M. Gardner, Charge-Pump Phase-Lock Loops, IEEE Transactions on Communications,
November 1980). The pump delivers one charge packet Icp T e per reference period T = 10 ns, where e
is the phase error in cycles. The packet is taken as an impulse at the reference edge, and the
phase is sampled just before the next edge:

    L(z) = T C Ad (zI - Ad)^-1 B,   Ad = expm(A T),   (A, B, C) a state-space form of G(s)

Stability comes from the eigenvalues of Ad (I - T B C). With C2 = 0 this model reduces to Gardner's
limit wn^2 < wi^2 / (pi (pi + wi R C1)), where wi = 2 pi/T and wn^2 = Icp Kvco/(N C1). The script
prints wn^2 over that limit as a measure of distance from it. The bandwidth is the -3 dB point of
the closed-loop response H = L/(1 + L), from reference phase to feedback phase (the output phase is
N times this, with the same shape).

## Oscillator gain used

The gain comes from the ring's tuning curve at tt, 1.8 V, 25 C (schematic with estimated wire
loads, each ring output loaded by the real converter): the ring and bias as they now stand, whose
feedback replica carries a resistor beside its load, which lowered the gain from the first
version's 1.4-1.7 GHz/V at 700 MHz to under 1 GHz/V. The curve came from the ring designer's
scratch band sweep in 0.1 V steps (the same circuit as bench `ring`, which takes four points a
band). The value used is the local slope at each output frequency, for every band that reaches
that frequency (a quadratic through the three nearest points). The design value is the geometric
middle of the spread across bands:

| fout (MHz) | bands reaching it | Kvco across bands (GHz/V) | design value (GHz/V) |
|---:|---|---:|---:|
| 400 | 0..4 | 0.57 .. 0.61 | 0.59 |
| 500 | 0..5 | 0.69 .. 0.73 | 0.71 |
| 600 | 0..6 | 0.79 .. 0.86 | 0.83 |
| 700 | 1..7 | 0.89 .. 1.00 | 0.94 |

The first version of the ring (1.52 GHz/V at 700 MHz, 0.82 GHz/V at 400 MHz) gave R = 7.15 kOhm
and code 2; before any curve existed the design assumed 1.0 GHz/V at 700 MHz and 0.8 GHz/V at
400 MHz. The figures are typed into `scaffold.py`. `--curve FILE` recomputes them from a newer
curve in the same format (band, vctrl in V, f in MHz).

## Chosen values

| part | value | reason |
|---|---|---|
| C1 | 51.6 pF | C1 + C2 = 55 pF: under the 60 pF MIM budget, with 5 pF left for the wiring and for the pump's and the bias input's capacitance on vctrl, which add to C2 |
| C2 | 3.4 pF | C1/C2 = 15.2 puts the phase peak at 62.1 deg. That is about 60 deg with 2 deg kept for poles the scaffold leaves out (the bias's response to vctrl, the divider's delay); sampling costs only 0.2 deg here |
| R | 7.7 kOhm | places the phase peak (fz = 0.401 MHz, fp = 6.48 MHz) at the geometric mean of the crossovers that the chosen codes give (1.61 MHz) |
| pump code, N = 4, 5, 6, 7 | 3, 3, 3, 3 (Icp = 10 uA) | the code nearest the current that puts the bandwidth at 2.5 MHz with the design Kvco. Icp/(N Kvco) hardly changes across the ratios, because Kvco grows with frequency about as fast as N, so every ratio gets the same code |

The filter as built (analog/qclk_lpf.spice): R1 = 7.69 kOhm, C1 = 52.0 pF (64 MIM units),
C2 = 3.30 pF (16 units) at tt.

## Bandwidth and phase margin per ratio

The table gives the sampled model (`_z`) and the continuous loop (`_s`), at tt, with this curve's
Kvco. Min and max are the extremes across the bands that reach each frequency.

| N | fout (MHz) | code | Kvco case | Kvco (GHz/V) | BW_z (MHz) | PM_z (deg) | BW_s (MHz) | PM_s (deg) |
|---:|---:|---:|---|---:|---:|---:|---:|---:|
| 4 | 400 | 3 | min | 0.57 | 2.52 | 61.9 | 2.50 | 62.1 |
| 4 | 400 | 3 | design | 0.59 | 2.61 | 61.9 | 2.59 | 62.1 |
| 4 | 400 | 3 | max | 0.61 | 2.71 | 61.8 | 2.69 | 62.0 |
| 5 | 500 | 3 | min | 0.69 | 2.46 | 61.9 | 2.44 | 62.1 |
| 5 | 500 | 3 | design | 0.71 | 2.53 | 61.9 | 2.51 | 62.1 |
| 5 | 500 | 3 | max | 0.73 | 2.60 | 61.9 | 2.59 | 62.1 |
| 6 | 600 | 3 | min | 0.79 | 2.34 | 61.9 | 2.32 | 62.0 |
| 6 | 600 | 3 | design | 0.83 | 2.44 | 61.9 | 2.43 | 62.1 |
| 6 | 600 | 3 | max | 0.86 | 2.56 | 61.9 | 2.54 | 62.1 |
| 7 | 700 | 3 | min | 0.89 | 2.25 | 61.8 | 2.24 | 62.0 |
| 7 | 700 | 3 | design | 0.94 | 2.39 | 61.9 | 2.37 | 62.1 |
| 7 | 700 | 3 | max | 1.00 | 2.53 | 61.9 | 2.52 | 62.1 |

Every sampled loop is stable: the largest closed-loop eigenvalue magnitude is at most 0.965.
wn^2 is at most 0.06 of Gardner's second-order limit. At tt and with this curve, every row lies
within the specification's 1 to 5 MHz and 50 deg in every band and ratio. The specification's rows
are judged by the project's model at every corner (bench `model`, not built yet). This note does
not judge them.

### If the oscillator gain moves

An extracted ring may run at 0.45 to 0.8 of its schematic frequency, and its gain falls with it.
These are the codes that bring the sampled bandwidth back near 2.5 MHz, with the filter unchanged:

| Kvco / design value | N = 7: code, BW_z, PM_z | N = 4: code, BW_z, PM_z |
|---:|---|---|
| 0.45 | 8, 2.42 MHz, 61.9 deg | 8, 2.65 MHz, 61.9 deg |
| 0.6 | 6, 2.51 MHz, 61.9 deg | 5, 2.35 MHz, 61.9 deg |
| 0.8 | 4, 2.39 MHz, 61.9 deg | 4, 2.61 MHz, 61.9 deg |
| 1.0 | 3, 2.39 MHz, 61.9 deg | 3, 2.61 MHz, 61.9 deg |
| 1.25 | 2, 2.24 MHz, 61.8 deg | 2, 2.45 MHz, 61.9 deg |

The pump law covers this range. The register table per ratio has to be set again from the
extracted ring's measured gain.

## Behavioural transient: 1 ns phase step

Bench `benches/scaffold/loop_behav.sp` (ngspice, trap, maximum step 20 ps, 7 us):

- The VCO is a phase integrator, and the divider divides its phase by N.
- The PFD is a pair of smooth master-slave flip-flops reset by up AND dn through an RC of 300 ps. In
  lock, up and dn each pulse for about 180 ps every cycle.
- The pump is an ideal current Icp (up minus dn).
- The filter holds the values above.
- The loop starts locked, and at 2 us the reference's edges move 1 ns later.
- The offset is t_fb - t_ref at every reference edge, with fb's edge taken from the divided phase.
  This agrees with the vdd/2 crossings of the fb waveform within 0.1 ps (checked at N = 7).
- Settling time is measured from the step to the first edge after which the offset stays inside
  10 ps peak-to-peak until the end of the run.

| N | fout | code | Kvco (GHz/V) | first offset | overshoot | settling to 10 ps p-p | sampled model | largest difference from the model |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 7 | 700 MHz | 3 | 0.94 | -1000 ps | +175 ps | 1.20 us | 1.20 us | 2.2 ps |
| 4 | 400 MHz | 3 | 0.59 | -1000 ps | +169 ps | 1.18 us | 1.19 us | 2.2 ps |

With the first ring's values, the same run with a 10 ps maximum step gave the same settling
times, within 0.001 us, and the same overshoot; that check was not repeated for these values.

## Not done here

- No corner other than tt. The Kvco comes from the ring's curve at tt only.
- No pump mismatch, leakage or output resistance.
- No noise.
- No extracted ring.
- The specification's loop rows are not judged here. The project's model and the loop bench judge
  them.
