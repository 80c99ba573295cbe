* Non-overlapping chopper phases from the logic's chop, kit standard cells
.subckt chop_driver chop straight crossed vdd vss

xinvert chop_b chop vdd vss sg13g2_inv_1

* Each phase's NAND waits for the other phase's low side through a delay cell, so the phase that
* turns off is off for one delay (about 0.5 ns) before the other turns on.
xnand_straight straight_n chop_b crossed_late vdd vss sg13g2_nand2_1
xnand_crossed crossed_n chop straight_late vdd vss sg13g2_nand2_1
xdelay_straight straight_late straight_n vdd vss sg13g2_dlygate4sd3_1
xdelay_crossed crossed_late crossed_n vdd vss sg13g2_dlygate4sd3_1

* switch gate drivers, six 2u/0.13u gates each
xdrive_straight straight straight_n vdd vss sg13g2_inv_1
xdrive_crossed crossed crossed_n vdd vss sg13g2_inv_1

.ends chop_driver
