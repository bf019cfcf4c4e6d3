Lahmon design
=============

Lahmon is a CIFB loop of two active-RC integrators, a StrongARM comparator and two return-to-zero
resistive DACs. The comparator decides on the rising clock edge and both DAC pulses fill the clock's low
half, so each pulse starts and ends on a clock edge and the comparator's delay never changes the fed-back
charge. While the clock is high, a transmission gate shorts the two outer ends of each DAC resistor pair.

Loop
----

With the pulse in [T/2, T], the loop filter k1/(sT)² + k2/(sT) gives the sampled NTF (1 - z⁻¹)² for
k1 = 2 and k2 = 3.5. The quantizer has one bit, so only k2/k1 matters, and we take 2.0 for margin at
the fast corner.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Value
     - Set by
   * - a1 = 1/(fs Rin1 Ci1)
     - 0.12
     - Rin1 = 451 kΩ, Ci1 = 9.24 pF
   * - Rdac1
     - Rin1/2 = 225.5 kΩ
     - gives the half-period pulse the input's average weight
   * - c1 = 1/(fs Rin2 Ci2)
     - 0.4
     - Rin2 = 451 kΩ, Ci2 = 2.77 pF
   * - a2 = 1/(fs 2 Rdac2 Ci2)
     - 0.096
     - Rdac2 = 939.6 kΩ = 2.083 Rin2, so k2/k1 = a2/(a1 c1) = 2.0

The ones density is (1 + vin/FS)/2 with FS = 1 V. It depends only on Rdac1/Rin1, the references and the
pulse width, never on RC. The pulse width is the clock's low time, so FS scales as 2(1 - D) for a clock
duty D.

Loop signs
~~~~~~~~~~

Both integrators invert. A positive input drives int1 negative and int2 positive, so the comparator
output q is high when int2p is above int2n. With q high, DAC1 pulls dac1p to vrefn (it is wired crossed
at the top level) and DAC2 pulls dac2p to vrefp, so both feedback terms oppose the input.

Blocks
------

Every leaf is an xschem schematic under xschem/ with the reason for each size beside the device. The
levels above (integ1, integ2, lahmon) are hand-written SPICE under spice/ and carry the estimated wire
loads, so that the leaves stay clean for layout versus schematic. Every poly resistor is res_high_po at
one of the kit's drawn widths (0.35, 0.69 or 1.41 µm here), made of equal units so that matched halves
can be interdigitated, and every MIM unit is at most 30 µm a side.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Contents
     - Ports
   * - ota1
     - two-stage Miller OTA, nfet_01v8_lvt pair, PMOS loads, resistive CMFB, Miller C with nulling R,
       5-bit PMOS trim array fed from the tail's own finger
     - vdd vss inp inn outp outn vcm ibias trim4 … trim0
   * - ota2
     - ota1's topology scaled down, no trim
     - vdd vss inp inn outp outn vcm ibias
   * - int1_rc
     - Rin1 (8 units of 56.4 kΩ, res_high_po 1.41 µm), Rdac1 (4 of the same units), Ci1 (8 units of
       23.32 µm, with the drawn fringe 9.22 pF), both sides
     - inp inn dacp dacn sump sumn outp outn vss
   * - int2_rc
     - Rin2 (8 units of 56.4 kΩ) and Rdac2 (16 units of 58.7 kΩ), both res_high_po 0.35 µm so that
       their poly capacitance doesn't delay the DAC2 pulse, Ci2 (2 units of 26.16 µm), both sides
     - inp inn dacp dacn sump sumn outp outn vss
   * - dac_sw
     - transmission gates from each DAC node to vrefp and vrefn, and the rz short
     - vdd vss vrefp vrefn dacp dacn up upb dn dnb rz rzb
   * - comp
     - StrongARM latch with a NAND SR latch
     - vdd vss inp inn clk q qb
   * - rzlogic
     - non-overlapping rz and pulse phases from clk and q, dout buffer
     - vdd vss clk q up upb dn dnb rz rzb dout
   * - bias
     - ibias mirrors to both OTAs, vcm from a res_high_po divider between the references
     - vdd vss ibias vrefp vrefn vcm ib_ota1 ib_ota2

The int_rc leaves carry a vss port for the substrate under the poly resistors. The bias block has no
comparator output, because the StrongARM draws no static current.

Top-level ports
---------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - vinp, vinn
     - input
     - ±1 V differential full scale around 0.9 V
   * - vrefp, vrefn
     - input
     - DAC references, 1.4 V and 0.4 V from the host
   * - ibias
     - input
     - 5 µA from the host, sourced into the pin
   * - clk
     - input
     - 2 MHz, 50 % duty
   * - trim4 … trim0
     - input
     - static offset code, offset binary, code 16 gives no correction
   * - dout
     - output
     - bitstream, valid from 20 ns after each rising clk edge

Offset and trim
---------------

The offset is the differential DC input at the modulator's pins at which the first integrator's
differential output is zero with both DACs in rz. OTA1's own offset appears there multiplied by
1 + Rin1/Rdac1 = 3. The correction, (code - 16) × 0.5 mV, acts as an input added at the pins. It spans
-8.0 mV at code 0 to +7.5 mV at code 31, so the ones density with shorted inputs rises with the code
and the offset at the pins falls by 0.5 mV a step. In OTA1's own terms, a code step raises the inp - inn
at which its outputs balance by 0.17 mV.

The trim array has 32 equal PMOS units. One unit always feeds the negative side, and bit k steers 2^k
units from the negative to the positive side of the first stage, so the total trim current is constant.
The units' diode is fed by a branch of one tail finger, and the tail, the branch and the units' family use
identical fingers so that the step follows the input pair's gm over temperature.

The offset bench chooses the code at 27 °C and 1.8 V for each corner and mismatch sample. It measures the
offset at code 16, takes the nearest code, compares it with its two neighbours, and keeps the one with
the least offset. It then measures the offset at that code at the corner's own temperature and supply.
A DC servo in the testbench feeds integrator 1's output back to the input, so each measurement is one
operating point.

Layout
------

Integrator 1 is drawn as two cells, ota1 and int1_rc, each by a short Magic Tcl script under layout/
(``make layout`` writes build/layout/CELL.gds). The scripts place the PDK's own device generators and
join them with straight metal. Every size and finger count is a named value at the top of its script,
and every position is computed from those values, so a resize is an edit and a rerun. The rows of
signoff/lahmon.toml that use either cell simulate its extracted netlist, and spice/integ1.spice keeps
estimated loads only for the wires between the cells and to integrator 2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (µm²)
     - Matching
   * - ota1
     - 66,055
     - Input pair in one row of two-finger groups around shared drains, ABBA, with a dummy at each end.
       Loads interdigitated (A BB AA BB AA B). Every ibias mirror finger is the same 4/8 device. Trim
       units in a 7 x 8 array ringed by dummies, each bit symmetric about both axes, the always-on unit
       and bit 0 at the centre.
   * - int1_rc
     - 54,626
     - The 24 resistor units of both halves of Rin1 and Rdac1 in one row, mirrored about its centre, with
       a dummy at each end. Ci1 in four rows of four units, p n n p, so both halves share one centroid.

The areas are those of ``signoff run signoff/integ1.toml`` at commit 798dfc0. The first-stage nets of ota1 run on metal3 channels across the cell and carry about 180 fF each, and
the Cc units gain 0.08 pF of fringe, so Cc is drawn 4.5 % small to land on 1.82 pF. Ci1 is drawn the
same way. The labels of ota1's top cell are its ports and the four nets that the testbenches probe
(tail, cm_gate, cm_sense, cm_error).

.. image:: ota1_layout.png
   :width: 45 %

.. image:: int1_rc_layout.png
   :width: 45 %

The pictures are drawn from the built GDS by layout/picture.py (``make pictures``).
