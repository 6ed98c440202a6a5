Cell conventions
================

Every analog block of the slice is one hand-written SPICE subcircuit in ``analog/``, one file a cell, named after the cell. The parents that wire them together (``transmitter``, ``receiver``, ``clock_receiver``, ``integrator``, ``lane``) are in ``hierarchy/`` and hold no devices of their own, only instances and the 1 fF wire loads between blocks.

Devices and scaling
-------------------

Transistors are the kit's BSIM-CMG FinFETs (``nmos_lvt``, ``pmos_lvt`` and the ``rvt`` and ``slvt`` flavours), with instance names starting with ``N``, ``l=20n`` and the width set by ``nfin``. Resistors and capacitors are ideal and follow the corner parameters:

============ ======================================================
Parameter    Use
============ ======================================================
vdd          supply, 0.70 V at tt, 0.665 V at ss, 0.735 V at ff
res_scale    multiplies every resistor, ``{R*res_scale}``
cap_scale    multiplies every capacitor, ``{C*cap_scale}``
wire_scale   multiplies every wire load
============ ======================================================

Every local net of a cell carries a wire load of ``{0.15f*wire_scale*cap_scale}`` to ``vss``. Nets between blocks carry ``{1f*wire_scale*cap_scale}``, placed in the parent.

Bias
----

All bias comes from the ``bias`` cell. Its output ``nbias`` is the gate voltage of an ``nmos_lvt`` mirror that sinks 10 µA a fin at tt with at least 0.15 V across it. The reference current is set by a resistor, so the I·R product of a resistor-loaded stage holds over the resistor spread. A cell with a ``bias`` port sizes its tail devices in fins from that unit current and makes any PMOS bias it needs from it internally.

Signalling
----------

The receiver terminates each line with 50 Ω to ``vdd``, so a line idles at ``vdd`` and a zero pulls the receive pad down by about 200 mV. The reference ``vref`` sits at 6/7 of ``vdd``. Digital control inputs (codes, tap select, clear, hold, enable) are full-swing CMOS levels. Differential signals are named ``_p`` and ``_n``.
