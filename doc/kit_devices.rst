=============================
letra-sense kit device ranges
=============================

1. Devices
==========

Every device in the letra-sense circuits is one that the SG13G2 PCells can draw and that the kit's DRC accepts. A
device that would fall outside its range is built from several legal devices instead. The integrator's 20 pF a side
is four MIM units of 57.7 µm square in one common-centroid array, and an hv gate longer than 10 µm is a series stack
of gates with the same width and the same total length. Each device of a stack is an instance of its own, so it
draws its own mismatch. A finger wider than 10 µm is split into more fingers at the same total width and length.

The kit's models accept devices outside these ranges and simulate them without a warning, and PSP's mismatch
scaling is not characterised there, so the ranges are held in the netlists rather than left to the layout. The kit
device test (make pytest) reads every circuit netlist and fails on a kit device outside its range and on a device
line that it cannot read. The kit cells of the routed logic are read but not checked, since the kit draws them.

2. Ranges
=========

The table gives the range of each hand-instanced kit device. No circuit instances an lv MOS by hand at present,
and its range is held all the same.

.. list-table::
   :header-rows: 1

   * - Device
     - Parameter
     - Min
     - Max
     - Unit
     - Source
   * - cap_cmim
     - area per device, w·l
     - 1.3
     - 5,625
     - µm²
     - DRC deck, rules MIM.f and MIM.g
   * - cap_cmim
     - side, w and l
     - 1.14
     -
     - µm
     - tech parameters, cmim_minLW
   * - sg13_hv_nmos
     - gate length l
     - 0.45
     - 10
     - µm
     - tech parameters, nmosHV_minL and nmosHV_maxL
   * - sg13_hv_nmos
     - finger width w/ng
     - 0.30
     - 10
     - µm
     - tech parameters, nmosHV_minW and nmosHV_maxW
   * - sg13_hv_pmos
     - gate length l
     - 0.40
     - 10
     - µm
     - tech parameters, pmosHV_minL and pmosHV_maxL
   * - sg13_hv_pmos
     - finger width w/ng
     - 0.30
     - 10
     - µm
     - tech parameters, pmosHV_minW and pmosHV_maxW
   * - sg13_hv_nmos, sg13_hv_pmos
     - fingers ng
     - 1
     - 100
     -
     - tech parameters, nmosHV_maxNG and pmosHV_maxNG
   * - sg13_lv_nmos, sg13_lv_pmos
     - gate length l
     - 0.13
     - 10
     - µm
     - tech parameters, nmos_minL, nmos_maxL, pmos_minL and pmos_maxL
   * - sg13_lv_nmos, sg13_lv_pmos
     - finger width w/ng
     - 0.15
     - 10
     - µm
     - tech parameters, nmos_minW, nmos_maxW, pmos_minW and pmos_maxW
   * - sg13_lv_nmos, sg13_lv_pmos
     - fingers ng
     - 1
     - 100
     -
     - tech parameters, nmos_maxNG and pmos_maxNG
   * - rppd
     - width w
     - 0.5
     - 1,000
     - µm
     - tech parameters, rppd_minW and rppd_maxW
   * - rppd
     - length l
     - 0.5
     - 1,000
     - µm
     - tech parameters, rppd_minL and rppd_maxL

The DRC deck is the SG13G2 KLayout DRC deck, maximal rule set. The tech parameters are the SG13G2 KLayout PCell
technology parameters. Both were read in the kit's KLayout tree. The tech file also lists a cmim_maxC of 8 pF, which the MIM PCell shows as a property and does not enforce.
The largest unit in the circuits is 5 pF.

3. Notes
========

The MOS PCells take the total width w and the number of fingers ng, and draw fingers of w/ng. Their maximum width
therefore bounds w/ng, not w. The PCells round w/ng down to the 5 nm grid, so the finger widths in the netlists
are chosen on that grid.

A cap_cmim's capacitance in the kit model has a perimeter term besides its area term. Four units of 57.7 µm square
give 20.013 pF a side at cap_typ, against 20.029 pF for the single 115.5 µm square device that they replace (ngspice
operating point of the kit model, one unit of each size, hand run).

Copies made with m share one mismatch draw, which the kit model scales by 1/sqrt(m). The DAC array keeps m = 32 on
each position of its stack, so it is simulated as the mean of its 32 stacks, and the stacks share their inner nodes
in the netlist, while the layout will draw 32 separate stacks.
