.subckt core_wells VDD VSS V1 WELL1_0 WELL2_0 WELL1_1 WELL2_1 WELL1_2 WELL2_2 WELL1_3 WELL2_3 WELL1_4 WELL2_4

* isolation boxes of the input pairs
* Each box's p-well and deep n-well are tied to the stage input, as drawn: VDD for stage 1, V1 for stage 2.
* Magic extracts neither the box nor any well junction, so the drawn core carries only their wiring.
xbox1_0 VDD VDD VSS isolbox w=14u l=18u
xbox1_1 VDD VDD VSS isolbox w=14u l=18u
xbox1_2 VDD VDD VSS isolbox w=14u l=18u
xbox1_3 VDD VDD VSS isolbox w=14u l=18u
xbox1_4 VDD VDD VSS isolbox w=14u l=18u
xbox2_0 V1 V1 VSS isolbox w=14u l=18u
xbox2_1 V1 V1 VSS isolbox w=14u l=18u
xbox2_2 V1 V1 VSS isolbox w=14u l=18u
xbox2_3 V1 V1 VSS isolbox w=14u l=18u
xbox2_4 V1 V1 VSS isolbox w=14u l=18u

* n-wells of the output switches, one for each stage of each slice
* The kit models no plain n-well junction, so each well is an isolbox of the drawn well's sides with its p-well
* shorted to its deep n-well, which leaves the kit's deep n-well to substrate junction of that area and perimeter.
xjunction1_0 WELL1_0 WELL1_0 VSS isolbox w=7.24u l=36.56u
xjunction2_0 WELL2_0 WELL2_0 VSS isolbox w=7.24u l=36.56u
xjunction1_1 WELL1_1 WELL1_1 VSS isolbox w=7.24u l=36.56u
xjunction2_1 WELL2_1 WELL2_1 VSS isolbox w=7.24u l=36.56u
xjunction1_2 WELL1_2 WELL1_2 VSS isolbox w=7.24u l=36.56u
xjunction2_2 WELL2_2 WELL2_2 VSS isolbox w=7.24u l=36.56u
xjunction1_3 WELL1_3 WELL1_3 VSS isolbox w=7.24u l=36.56u
xjunction2_3 WELL2_3 WELL2_3 VSS isolbox w=7.24u l=36.56u
xjunction1_4 WELL1_4 WELL1_4 VSS isolbox w=7.24u l=36.56u
xjunction2_4 WELL2_4 WELL2_4 VSS isolbox w=7.24u l=36.56u

* n-well of the park pull-up, on VDD
xjunction_park VDD VDD VSS isolbox w=3.24u l=3.4u
.ends core_wells
