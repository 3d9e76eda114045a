* Bench sources for ta_offset, written by benches/gen_stimulus.tcl (do not edit):
*   tclsh benches/gen_stimulus.tcl ta_offset 2.0 -9:3:9
* 10 cycles, stop at 41000.0000p
vclk clk_src 0 pwl(
+ 0 0
+ 968.7500p 0
+ 1031.2500p {vdd}
+ 2968.7500p {vdd}
+ 3031.2500p 0
+ 4968.7500p 0
+ 5031.2500p {vdd}
+ 6968.7500p {vdd}
+ 7031.2500p 0
+ 8968.7500p 0
+ 9031.2500p {vdd}
+ 10968.7500p {vdd}
+ 11031.2500p 0
+ 12968.7500p 0
+ 13031.2500p {vdd}
+ 14968.7500p {vdd}
+ 15031.2500p 0
+ 16968.7500p 0
+ 17031.2500p {vdd}
+ 18968.7500p {vdd}
+ 19031.2500p 0
+ 20968.7500p 0
+ 21031.2500p {vdd}
+ 22968.7500p {vdd}
+ 23031.2500p 0
+ 24968.7500p 0
+ 25031.2500p {vdd}
+ 26968.7500p {vdd}
+ 27031.2500p 0
+ 28968.7500p 0
+ 29031.2500p {vdd}
+ 30968.7500p {vdd}
+ 31031.2500p 0
+ 32968.7500p 0
+ 33031.2500p {vdd}
+ 34968.7500p {vdd}
+ 35031.2500p 0
+ 36968.7500p 0
+ 37031.2500p {vdd}
+ 38968.7500p {vdd}
+ 39031.2500p 0
+ )
vref ref_src 0 pwl(
+ 0 0
+ 968.7500p 0
+ 1031.2500p {vdd}
+ 2968.7500p {vdd}
+ 3031.2500p 0
+ 4968.7500p 0
+ 5031.2500p {vdd}
+ 6968.7500p {vdd}
+ 7031.2500p 0
+ 8968.7500p 0
+ 9031.2500p {vdd}
+ 10968.7500p {vdd}
+ 11031.2500p 0
+ 12968.7500p 0
+ 13031.2500p {vdd}
+ 14968.7500p {vdd}
+ 15031.2500p 0
+ 16968.7500p 0
+ 17031.2500p {vdd}
+ 18968.7500p {vdd}
+ 19031.2500p 0
+ 20968.7500p 0
+ 21031.2500p {vdd}
+ 22968.7500p {vdd}
+ 23031.2500p 0
+ 24968.7500p 0
+ 25031.2500p {vdd}
+ 26968.7500p {vdd}
+ 27031.2500p 0
+ 28968.7500p 0
+ 29031.2500p {vdd}
+ 30968.7500p {vdd}
+ 31031.2500p 0
+ 32968.7500p 0
+ 33031.2500p {vdd}
+ 34968.7500p {vdd}
+ 35031.2500p 0
+ 36968.7500p 0
+ 37031.2500p {vdd}
+ 38968.7500p {vdd}
+ 39031.2500p 0
+ )
vfb fb_src 0 pwl(
+ 0 0
+ 968.7500p 0
+ 1031.2500p {vdd}
+ 2968.7500p {vdd}
+ 3031.2500p 0
+ 4959.7500p 0
+ 5022.2500p {vdd}
+ 6959.7500p {vdd}
+ 7022.2500p 0
+ 8962.7500p 0
+ 9025.2500p {vdd}
+ 10962.7500p {vdd}
+ 11025.2500p 0
+ 12965.7500p 0
+ 13028.2500p {vdd}
+ 14965.7500p {vdd}
+ 15028.2500p 0
+ 16968.7500p 0
+ 17031.2500p {vdd}
+ 18968.7500p {vdd}
+ 19031.2500p 0
+ 20971.7500p 0
+ 21034.2500p {vdd}
+ 22971.7500p {vdd}
+ 23034.2500p 0
+ 24974.7500p 0
+ 25037.2500p {vdd}
+ 26974.7500p {vdd}
+ 27037.2500p 0
+ 28977.7500p 0
+ 29040.2500p {vdd}
+ 30977.7500p {vdd}
+ 31040.2500p 0
+ 32968.7500p 0
+ 33031.2500p {vdd}
+ 34968.7500p {vdd}
+ 35031.2500p 0
+ 36968.7500p 0
+ 37031.2500p {vdd}
+ 38968.7500p {vdd}
+ 39031.2500p 0
+ )
vrstn rstn_src 0 pwl(
+ 0 0
+ 1968.7500p 0
+ 2031.2500p {vdd}
+ )
vbrk brk 0 pwl(
+ 0 0
+ 960.0000p 0
+ 960.5000p 0.1
+ 961.0000p 0
+ 961.5000p 0.1
+ 962.0000p 0
+ 962.5000p 0.1
+ 963.0000p 0
+ 963.5000p 0.1
+ 964.0000p 0
+ 964.5000p 0.1
+ 965.0000p 0
+ 965.5000p 0.1
+ 966.0000p 0
+ 966.5000p 0.1
+ 967.0000p 0
+ 967.5000p 0.1
+ 968.0000p 0
+ 968.5000p 0.1
+ 969.0000p 0
+ 969.5000p 0.1
+ 970.0000p 0
+ 970.5000p 0.1
+ 971.0000p 0
+ 971.5000p 0.1
+ 972.0000p 0
+ 972.5000p 0.1
+ 973.0000p 0
+ 973.5000p 0.1
+ 974.0000p 0
+ 974.5000p 0.1
+ 975.0000p 0
+ 975.5000p 0.1
+ 976.0000p 0
+ 976.5000p 0.1
+ 977.0000p 0
+ 977.5000p 0.1
+ 978.0000p 0
+ 978.5000p 0.1
+ 979.0000p 0
+ 979.5000p 0.1
+ 980.0000p 0
+ 980.5000p 0.1
+ 981.0000p 0
+ 981.5000p 0.1
+ 982.0000p 0
+ 982.5000p 0.1
+ 983.0000p 0
+ 983.5000p 0.1
+ 984.0000p 0
+ 984.5000p 0.1
+ 985.0000p 0
+ 985.5000p 0.1
+ 986.0000p 0
+ 986.5000p 0.1
+ 987.0000p 0
+ 987.5000p 0.1
+ 988.0000p 0
+ 988.5000p 0.1
+ 989.0000p 0
+ 989.5000p 0.1
+ 990.0000p 0
+ 990.5000p 0.1
+ 991.0000p 0
+ 991.5000p 0.1
+ 992.0000p 0
+ 992.5000p 0.1
+ 993.0000p 0
+ 993.5000p 0.1
+ 994.0000p 0
+ 994.5000p 0.1
+ 995.0000p 0
+ 995.5000p 0.1
+ 996.0000p 0
+ 996.5000p 0.1
+ 997.0000p 0
+ 997.5000p 0.1
+ 998.0000p 0
+ 998.5000p 0.1
+ 999.0000p 0
+ 999.5000p 0.1
+ 1000.0000p 0
+ 1000.5000p 0.1
+ 1001.0000p 0
+ 1001.5000p 0.1
+ 1002.0000p 0
+ 1002.5000p 0.1
+ 1003.0000p 0
+ 1003.5000p 0.1
+ 1004.0000p 0
+ 1004.5000p 0.1
+ 1005.0000p 0
+ 1005.5000p 0.1
+ 1006.0000p 0
+ 1006.5000p 0.1
+ 1007.0000p 0
+ 1007.5000p 0.1
+ 1008.0000p 0
+ 1008.5000p 0.1
+ 1009.0000p 0
+ 1009.5000p 0.1
+ 1010.0000p 0
+ 1010.5000p 0.1
+ 1011.0000p 0
+ 1011.5000p 0.1
+ 1012.0000p 0
+ 1012.5000p 0.1
+ 1013.0000p 0
+ 1013.5000p 0.1
+ 1014.0000p 0
+ 1014.5000p 0.1
+ 1015.0000p 0
+ 1015.5000p 0.1
+ 1016.0000p 0
+ 1016.5000p 0.1
+ 1017.0000p 0
+ 1017.5000p 0.1
+ 1018.0000p 0
+ 1018.5000p 0.1
+ 1019.0000p 0
+ 1019.5000p 0.1
+ 1020.0000p 0
+ 1020.5000p 0.1
+ 1021.0000p 0
+ 1021.5000p 0.1
+ 1022.0000p 0
+ 1022.5000p 0.1
+ 1023.0000p 0
+ 1023.5000p 0.1
+ 1024.0000p 0
+ 1024.5000p 0.1
+ 1025.0000p 0
+ 1025.5000p 0.1
+ 1026.0000p 0
+ 1026.5000p 0.1
+ 1027.0000p 0
+ 1027.5000p 0.1
+ 1028.0000p 0
+ 1028.5000p 0.1
+ 1029.0000p 0
+ 1029.5000p 0.1
+ 1030.0000p 0
+ 1030.5000p 0.1
+ 1031.0000p 0
+ 1031.5000p 0.1
+ 1032.0000p 0
+ 1032.5000p 0.1
+ 1033.0000p 0
+ 1033.5000p 0.1
+ 1034.0000p 0
+ 1034.5000p 0.1
+ 1035.0000p 0
+ 1035.5000p 0.1
+ 1036.0000p 0
+ 1036.5000p 0.1
+ 1037.0000p 0
+ 1037.5000p 0.1
+ 1038.0000p 0
+ 1038.5000p 0.1
+ 1039.0000p 0
+ 1039.5000p 0.1
+ 1040.0000p 0
+ 1040.5000p 0.1
+ 1041.0000p 0
+ 1041.5000p 0.1
+ 1042.0000p 0
+ 1042.5000p 0.1
+ 1043.0000p 0
+ 1043.5000p 0.1
+ 1044.0000p 0
+ 1044.5000p 0.1
+ 1045.0000p 0
+ 1045.5000p 0.1
+ 1046.0000p 0
+ 1046.5000p 0.1
+ 1047.0000p 0
+ 1047.5000p 0.1
+ 1048.0000p 0
+ 1048.5000p 0.1
+ 1049.0000p 0
+ 1049.5000p 0.1
+ 1050.0000p 0
+ 1050.5000p 0.1
+ 1051.0000p 0
+ 1051.5000p 0.1
+ 1052.0000p 0
+ 1052.5000p 0.1
+ 1053.0000p 0
+ 1053.5000p 0.1
+ 1054.0000p 0
+ 1054.5000p 0.1
+ 1055.0000p 0
+ 1055.5000p 0.1
+ 1056.0000p 0
+ 1056.5000p 0.1
+ 1057.0000p 0
+ 1057.5000p 0.1
+ 1058.0000p 0
+ 1058.5000p 0.1
+ 1059.0000p 0
+ 1059.5000p 0.1
+ 1060.0000p 0
+ 4000.0000p 0
+ ) r=0
rbrk brk 0 1k
