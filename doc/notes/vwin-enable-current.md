# vwin: supply current with en low

The first netlist held each comparator off by pulling its first-stage output to the opposite rail (lo_stage1 to vdda, hi_stage1 to vss). With the tail sources off, that pull-up or pull-down fed the input pair from its drain side. In the low comparator the path ran from vdda through lo_stage1, xlo_ref and xlo_in into the diode xlo_diode, and in the high comparator from vdda through xhi_diode, xhi_in and xhi_ref into the pull-down. A scratch run of the vwin bench at tt (schematic) drew 34.6 uA with en low and vctrl at 5/6 of vdda, and 4.7 uA with vctrl at vdda/6, against the 1 uA that the off state allows.

The stage-one outputs are now pulled to the rail that turns the gain device off and leaves no path through the pair: lo_stage1 to vss (xlo_off) and hi_stage1 to vdda (xhi_off). Each stage-two output has its own pull-down (xlo_rest, xhi_rest), so lo and hi rest low through the output gates. The figures with en low are in doc/notes/vwin-design.md.
