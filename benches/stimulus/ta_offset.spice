* Bench sources for ta_offset, written by benches/gen_stimulus.tcl (do not edit):
*   tclsh benches/gen_stimulus.tcl ta_offset -rst 2.5:150 -warmup 0 -trail 0 tin
* 1 cycles, stop at 5000.0000p
vref ref_src 0 pwl(
+ 0 0
+ 968.7500p 0
+ 1031.2500p {vdd}
+ 2968.7500p {vdd}
+ 3031.2500p 0
+ )
vfb fb_src 0 pwl(
+ 0 0
+ {(968.7500 + tin) * 1e-12} 0
+ {(1031.2500 + tin) * 1e-12} {vdd}
+ {(2968.7500 + tin) * 1e-12} {vdd}
+ {(3031.2500 + tin) * 1e-12} 0
+ )
vrst rst_src 0 pwl(
+ 0 {vdd}
+ 468.7500p {vdd}
+ 531.2500p 0
+ 3468.7500p 0
+ 3531.2500p {vdd}
+ 3618.7500p {vdd}
+ 3681.2500p 0
+ )
vbrk brk 0 pwl(
+ 0 0
+ 943.7500p 0.1
+ 945.7500p 0
+ 947.7500p 0.1
+ 949.7500p 0
+ 951.7500p 0.1
+ 953.7500p 0
+ 955.7500p 0.1
+ 957.7500p 0
+ 959.7500p 0.1
+ 961.7500p 0
+ 963.7500p 0.1
+ 965.7500p 0
+ 967.7500p 0.1
+ 969.7500p 0
+ 971.7500p 0.1
+ 973.7500p 0
+ 975.7500p 0.1
+ 977.7500p 0
+ 979.7500p 0.1
+ 981.7500p 0
+ 983.7500p 0.1
+ 985.7500p 0
+ 987.7500p 0.1
+ 989.7500p 0
+ 991.7500p 0.1
+ 993.7500p 0
+ 995.7500p 0.1
+ 997.7500p 0
+ 999.7500p 0.1
+ 1001.7500p 0
+ 1003.7500p 0.1
+ 1005.7500p 0
+ 1007.7500p 0.1
+ 1009.7500p 0
+ 1011.7500p 0.1
+ 1013.7500p 0
+ 1015.7500p 0.1
+ 1017.7500p 0
+ 1019.7500p 0.1
+ 1021.7500p 0
+ 1023.7500p 0.1
+ 1025.7500p 0
+ 1027.7500p 0.1
+ 1029.7500p 0
+ 1031.7500p 0.1
+ 1033.7500p 0
+ 1035.7500p 0.1
+ 1037.7500p 0
+ 1039.7500p 0.1
+ 1041.7500p 0
+ 1043.7500p 0.1
+ 1045.7500p 0
+ 1047.7500p 0.1
+ 1049.7500p 0
+ 1051.7500p 0.1
+ 1053.7500p 0
+ 1055.7500p 0.1
+ )
rbrk brk 0 1k
