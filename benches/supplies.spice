* Baoqen testbench supplies

* The cathode sits 25 V above VEX, so VEX sets the excess bias. The OUT load has a supply of its
* own and is left out of the pixel's power.
vsupply_vdd vdd 0 {vdd}
vsupply_vex vex 0 {vex}
vsupply_hv hv 0 {25 + vex}
vsupply_load vddload 0 {vdd}
