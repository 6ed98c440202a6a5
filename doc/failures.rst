Design failures
===============

Each entry is a failure that a simulation of the slice showed while it was designed, with its cause and its fix or its present state. The figures are from the schematic netlists.

Receive swing short after the channel
-------------------------------------

The first driver had seven segments of 350 Ω, and a zero pulled four of them down. The ``driver`` bench at tt measured 198 mV at a receive pad loaded directly, but 167.6 mV at the receive pad behind the package trace.

Cause: the trace's copper gives 5.0 to 5.5 dB at 8 GHz only with about 18 Ω of DC resistance, and that resistance sits in series with the 50 Ω source and the 50 Ω termination. The pad's mid-level also moved 16 mV above ``vref``, which the offset loop would have had to absorb.

Fix: the driver now has six segments of 300 Ω (still 50 Ω together), and a zero pulls four of them down. The ``driver`` bench at tt gives 196.4 mV at the receive pad behind the trace, and the mid-level lands within 1 mV of ``vref``.

Input stage short of gain and linearity at the corners
------------------------------------------------------

The ``input_linearity`` bench gives a gain at the crossing of 2.07 at tt but 1.69 at ss, and the differential output deviates from a straight line by 4.9% (tt) to 7.9% (ff) over ±150 mV at the input.

Cause: at 0.7 V an NMOS pair whose gate rises to ``vref`` + 150 mV cannot also swing its drain 0.36 V below ``vdd`` and stay in saturation, and the resistor-referenced bias lets I·R fall at ss. The main pair uses the kit's highest-threshold flavour to keep the input device out of triode as long as possible.

State: open. The gain and range that can be had together at this supply are listed in ``signoff/pending``.
