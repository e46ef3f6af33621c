Threshold ramp with slow windows
================================

A ramp that moves at the slope of the 1.4 us triangle only inside two windows, from 0.25 to 0.75
of VDDH while rising and from 0.55 to 0.2 of VDDH while falling, and ten times as fast elsewhere,
was tried in the thresholds bench (stop time 1.4 us against 2.85 us). The thresholds lay between
0.34 and 0.68 of VDDH for VTH and between 0.34 and 0.38 of VDDH for VTL at tt, ss_hot and ff_cold,
nominal and in three mismatch samples at the corner's supply and at 3.0 V, so every crossing stayed
at least 0.07 of VDDH inside its window. In those 21 runs of five VPX steps no threshold moved by
more than 0.01 mV, the printed resolution. The time did not fall: the nominal runs took 9739
against 9751 timepoints at tt, 9172 against 9247 at ss_hot and 9997 against 10049 at ff_cold, and
12.0 s against 12.0 s, 10.1 s against 9.7 s and 11.6 s against 9.9 s of wall time, run one at a
time on a machine shared with other simulations. The ramp is a small share of the work. In one
triangle at tt (VPX = 0, sample 1), 580 of the 1547 points written fall in the first 12 ns, where
PD is released, 298 and 304 in the 60 ns around the rising and the falling snap, and 365 on both
ramps at the 8 ns maximum step. Steeper outer segments (100 and 1000 times the slope) took 1988
and 2048 timepoints in that triangle against 1938 for today's, since each bend takes its own
settling steps, and a 2 ns PD edge in place of 0.25 ns left today's at 1938. The windowed ramp was
therefore not adopted. The 1.4 us triangles stay in the thresholds bench and in the model's
thresholds deck.

The runs, the windowed deck being a copy of benches/thresholds.sp with that input source and stop
time, named in a configuration that is signoff/astgate.toml with the thresholds bench alone::

    signoff sim -j 1 signoff/astgate.toml thresholds --corner tt,ss_hot,ff_cold --samples 3
    signoff sim -j 1 CONFIG thresholds --corner tt,ss_hot,ff_cold --samples 3
    signoff sim -j 1 signoff/astgate.toml thresholds --corner tt,ss_hot,ff_cold --samples 0
    signoff sim -j 1 CONFIG thresholds --corner tt,ss_hot,ff_cold --samples 0

The timepoints come from each run's deck run again in ngspice with ``rusage tranpoints`` after each
``tran``, and the points in time from a ``wrdata`` of the first VPX step.
