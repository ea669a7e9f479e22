Layout of the core
==================

The five core blocks are drawn: the capacitor array, both OTAs, the switch
array and the CMFB. The clock generator, the bias network and the top-level
wiring stay schematic. ``layout/core.tcl`` is the one layout script. It
creates a block's top cell, sources the block's own file
(``layout/ermhold_caps.tcl`` and so on), and writes
``build/gds/BLOCK.gds``. Every device comes from Magic's generators for the
kit (``magic::gencell``), and the wiring is plain rectangles. ``make
layout`` draws all five, and CI draws them from source before it runs
signoff, so no GDS is committed.

.. figure:: layout.png

   The five blocks side by side, drawn by ``make layout`` and pictured by
   ``layout/plot.py`` (``make picture``).

The script keeps to a few conventions. Coordinates are in microns. A
device's source and drain strips are joined by metal2 bars, its gate pads
by metal1, runs between devices are metal3, and the MIM top plates are
metal4. Every port is a labelled shape in the block's top cell. The
procedures in ``core.tcl`` place a device and read back where its strips,
gate pads and ring ended up, so a block file only says which strip goes to
which net.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Block
     - How it is matched
   * - ermhold_caps
     - 17.5 um MIM units in a 6 by 6 grid. The 4 by 4 core holds one unit
       of Cs_p, Cs_n, Ch_p and Ch_n in every row and column about a common
       centre, inside a ring of 20 dummy units with both plates on vss.
       The whole array is a mirror image about its vertical centre line.
       The top plates run on metal4 tracks, each between two vss shields,
       to four metal3 trunks of equal length in the middle channel, with
       vss shields between the trunks. The bottom plates (metal3, ``x`` and
       ``out``) leave through metal4 trunks in the outer channels. A p-tap
       ring under the dummy ring ties the substrate to vss.
   * - ermhold_ota1, ermhold_ota2
     - Each matched row is one multi-finger device whose fingers are wired
       to different nets. The input pair is two rows in common centroid
       (ABBA over BAAB, in units of two fingers sharing a drain) in its own
       n-well on ``tail``. Sinks and sources are interdigitated with their
       mirror halves, and every matched row ends in dummy fingers. The
       ``_p`` nets run on the left and the ``_n`` nets on the right. OTA1's
       four sinks sit in separate diffusions, because each has its own
       source node on its degeneration resistor.
   * - ermhold_switches
     - The n side is a mirror image of the p side, device by device.
       Each half holds S_in on the outside and S_fb inside it. S_az and
       S_casc stand side by side in the middle, so phi1 and phi2 each
       reach one device of every half at the same distance from the
       centre. S_in's compensation stands beside S_in's nfet on the input
       side, under its decoupling gate, with the ``in`` run outside both,
       so its strips share S_in's ``in`` bar and it puts nothing on ``x``.
       The rest of the replica stands outside the ``in`` run, and
       ``vcomp`` and ``vbp`` cross the block in the channel between the
       rows, ``vbp`` between two vss shields, well away from ``a``, ``c``
       and the clock buses.
   * - ermhold_cmfb
     - Six equal 9.76 um MIM units in one row (bank2_p, bank1_p, sense_p,
       sense_n, bank1_n, bank2_n), mirrored about the centre. The switch
       clusters under the bank capacitors are translated copies rather than
       mirror images, because the generator puts the gate pads of a
       two-finger device on opposite sides of the channel.

Finger counts follow the drawing. Where a device is drawn with other
fingers than before (OTA1's pair and sources, OTA2's pair and sinks, S_fb),
the schematic says what is drawn, with the same W and L and its junction
areas worked out from the strips.

Checks
------

Each block has a configuration of its own, ``signoff/ermhold_BLOCK.toml``,
with the four corners and one row on that block alone. ``signoff run`` on
it runs DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic
extracts, netgen compares), the capacitance extraction and the row at
every corner. In ``signoff/ermhold.toml`` each drawn block has its
``layout``, ``parasitics = "c"`` and ``extracted``, so every whole-circuit
bench simulates the extracted netlists of the five blocks.

Magic extracts one device a finger. With 677 MOSFETs in the circuit against
about 300 on the schematic, the whole-circuit benches ran about 2.5 times
slower and CI went past its 30 minutes. ``make layout`` therefore runs
``signoff extract`` on each block's configuration and passes the netlist
through ``layout/merge.py``, which joins fingers of one width on the same
gate, body, length and source and drain nets into one device. Widths,
junction areas and perimeters add up, nf is the number of fingers, and
every extracted wiring capacitance stays. The result goes to
``build/merged/``, and signoff checks that it matches the schematic and
holds Magic's capacitance before it simulates it. The dc bench at tt gives
0.01461% FS on the joined netlists and 0.01458% FS on Magic's own, in the runs that Design failures names.

The areas, wiring and row figures below are those of the five block
configurations in the clean-clone CI run of commit "Failure note: model lag
2 ns short of the transistors", with the switch array's input network drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um²)
     - Wiring (fF)
     - Row
     - Limit
     - Worst
   * - ermhold_caps
     - 30458
     - 1025
     - ratio error of Cs to Ch
     - ≤ 0.05 %
     - 0.0000 % (every corner)
   * - ermhold_ota1
     - 6600
     - 372
     - open-loop DC gain
     - ≥ 50 dB
     - 56.5 dB (ss_hot)
   * - ermhold_ota2
     - 5738
     - 687
     - open-loop DC gain
     - ≥ 50 dB
     - 57.3 dB (ss_hot)
   * - ermhold_switches
     - 5887
     - 847
     - Cs·ΔRon of S_in, 0.3 V to 1.35 V
     - ≤ 0.3 ns
     - 0.194 ns (ss_cold)
   * - ermhold_cmfb
     - 2587
     - 258
     - differential error left by both loops
     - ≤ 100 uV
     - 31.7 uV (ss_cold)

The OTA gain benches (``benches/ota1_gain.sp``, ``benches/ota2_gain.sp``)
bias the OTA with copies of the bias network's diodes and mirrors fed by
ideal currents, because an analog configuration takes drawn cells only.
The outputs are held at their common mode by 1 GH inductors to the
opposite inputs and a behavioural loop on ``cmfb``, and the gain is read
at 10 Hz with 2 pF on each output. The capacitor bench drives one bottom
plate at a time at 1 MHz with every other port grounded, so each top-plate
current is one capacitor alone.

Estimated loads
---------------

The extraction now holds what the estimates stood for inside the blocks.
The CMFB's bottom-plate loads are gone from its file. At the top level,
the loads on ``x`` and ``out`` dropped from 50 fF and 70 fF to 10 fF and
15 fF, the wire from the capacitor array to the switches and the CMFB. The
loads on ``a`` and ``c`` dropped from 15 fF to 10 fF, and those on phi1d
and phi1db from 30 fF to 20 fF, since S_in's gate straps are drawn. The
other nets between blocks keep their estimates.

What extraction changed
-----------------------

Magic extracts about 28 fF of plate-to-plate wiring per 17.5 um unit on top
of the MIM device, about 112 fF per capacitor or 4.5% more than the
schematic. It is the same on all four capacitors, so the ratio holds.

``x_p`` carries 147 fF of wiring in the switch array, 96 fF of it to
``in_p``, mostly between the interleaved strips of S_in, whose fingers grew
from 8 um to 12 um with the input network (113 fF and 67 fF before). The
compensation shares S_in's ``in`` bar and adds nothing to ``x``.
Narrowing S_in's bars from 2 um to 0.5 um had saved only about 4 fF.
Between ``in`` and either ``c`` node the extraction holds no coupling, and
``vcomp`` and ``vbp`` couple to no ``a`` or ``c`` node and by at most
0.14 fF to a clock line.

With S_in alone, Cs·ΔRon at ss_cold read 0.2935 ns on the layout against
0.2887 ns on the schematic; the wider S_in reads 0.194 ns drawn. The sweep is DC and only capacitance is extracted, but
Magic extracts one device a finger, and at ss the kit's models give
separate fingers slightly more resistance than one many-finger device. A
schematic with only the pfet split into 19 instances gave 0.2906 ns.

Two couplings cost the droop row about 800 uV before they were mended. In
the hold phase OTA1 autozeros, and ``a`` and ``b`` swing back by up to
1.1 V and 0.6 V differentially while ``c`` is the virtual ground of the hold
loop, so any coupling that a differential swing on ``a`` or ``b`` leaves
differential on ``c`` moves the held output. In the array each Ch top plate
saw the other side's Cs top plate through 4.2 fF and its own side's through
0.6 fF. The top-plate tracks now run between vss shields, which leaves
every top-to-top coupling between 0.35 fF and 0.38 fF and the difference
that matters under 0.01 fF. S_casc is crossed, so its own 1.9 fF between
``b_p`` and ``c_n`` is differential. Two dummy copies of S_casc, gate on
vss, now join ``b_p`` to ``c_p`` and ``b_n`` to ``c_n`` with the same
coupling to within 0.01 fF. Droop at 125 C now reads 130 uV at worst
(ss_cold's process and supply), against 67 uV on the schematic.

The CMFB's common-mode error in its block bench rose from 0.023 mV to
0.81 mV at tt (1.47 mV at ff_hot), most likely from the extra plate
capacitance on ``cmfb`` (12.8 fF on each sense capacitor against 9.25 fF on
each bank capacitor) and its coupling to ``ref`` and ``vbias``. No row
gates that figure, and the whole-circuit rows below hold.
