* Bench sources for ta_transfer, written by benches/gen_stimulus.tcl (do not edit):
*   tclsh benches/gen_stimulus.tcl ta_transfer 2.0 -15:1:15
* 34 cycles, stop at 137000.0000p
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
+ 40968.7500p 0
+ 41031.2500p {vdd}
+ 42968.7500p {vdd}
+ 43031.2500p 0
+ 44968.7500p 0
+ 45031.2500p {vdd}
+ 46968.7500p {vdd}
+ 47031.2500p 0
+ 48968.7500p 0
+ 49031.2500p {vdd}
+ 50968.7500p {vdd}
+ 51031.2500p 0
+ 52968.7500p 0
+ 53031.2500p {vdd}
+ 54968.7500p {vdd}
+ 55031.2500p 0
+ 56968.7500p 0
+ 57031.2500p {vdd}
+ 58968.7500p {vdd}
+ 59031.2500p 0
+ 60968.7500p 0
+ 61031.2500p {vdd}
+ 62968.7500p {vdd}
+ 63031.2500p 0
+ 64968.7500p 0
+ 65031.2500p {vdd}
+ 66968.7500p {vdd}
+ 67031.2500p 0
+ 68968.7500p 0
+ 69031.2500p {vdd}
+ 70968.7500p {vdd}
+ 71031.2500p 0
+ 72968.7500p 0
+ 73031.2500p {vdd}
+ 74968.7500p {vdd}
+ 75031.2500p 0
+ 76968.7500p 0
+ 77031.2500p {vdd}
+ 78968.7500p {vdd}
+ 79031.2500p 0
+ 80968.7500p 0
+ 81031.2500p {vdd}
+ 82968.7500p {vdd}
+ 83031.2500p 0
+ 84968.7500p 0
+ 85031.2500p {vdd}
+ 86968.7500p {vdd}
+ 87031.2500p 0
+ 88968.7500p 0
+ 89031.2500p {vdd}
+ 90968.7500p {vdd}
+ 91031.2500p 0
+ 92968.7500p 0
+ 93031.2500p {vdd}
+ 94968.7500p {vdd}
+ 95031.2500p 0
+ 96968.7500p 0
+ 97031.2500p {vdd}
+ 98968.7500p {vdd}
+ 99031.2500p 0
+ 100968.7500p 0
+ 101031.2500p {vdd}
+ 102968.7500p {vdd}
+ 103031.2500p 0
+ 104968.7500p 0
+ 105031.2500p {vdd}
+ 106968.7500p {vdd}
+ 107031.2500p 0
+ 108968.7500p 0
+ 109031.2500p {vdd}
+ 110968.7500p {vdd}
+ 111031.2500p 0
+ 112968.7500p 0
+ 113031.2500p {vdd}
+ 114968.7500p {vdd}
+ 115031.2500p 0
+ 116968.7500p 0
+ 117031.2500p {vdd}
+ 118968.7500p {vdd}
+ 119031.2500p 0
+ 120968.7500p 0
+ 121031.2500p {vdd}
+ 122968.7500p {vdd}
+ 123031.2500p 0
+ 124968.7500p 0
+ 125031.2500p {vdd}
+ 126968.7500p {vdd}
+ 127031.2500p 0
+ 128968.7500p 0
+ 129031.2500p {vdd}
+ 130968.7500p {vdd}
+ 131031.2500p 0
+ 132968.7500p 0
+ 133031.2500p {vdd}
+ 134968.7500p {vdd}
+ 135031.2500p 0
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
+ 40968.7500p 0
+ 41031.2500p {vdd}
+ 42968.7500p {vdd}
+ 43031.2500p 0
+ 44968.7500p 0
+ 45031.2500p {vdd}
+ 46968.7500p {vdd}
+ 47031.2500p 0
+ 48968.7500p 0
+ 49031.2500p {vdd}
+ 50968.7500p {vdd}
+ 51031.2500p 0
+ 52968.7500p 0
+ 53031.2500p {vdd}
+ 54968.7500p {vdd}
+ 55031.2500p 0
+ 56968.7500p 0
+ 57031.2500p {vdd}
+ 58968.7500p {vdd}
+ 59031.2500p 0
+ 60968.7500p 0
+ 61031.2500p {vdd}
+ 62968.7500p {vdd}
+ 63031.2500p 0
+ 64968.7500p 0
+ 65031.2500p {vdd}
+ 66968.7500p {vdd}
+ 67031.2500p 0
+ 68968.7500p 0
+ 69031.2500p {vdd}
+ 70968.7500p {vdd}
+ 71031.2500p 0
+ 72968.7500p 0
+ 73031.2500p {vdd}
+ 74968.7500p {vdd}
+ 75031.2500p 0
+ 76968.7500p 0
+ 77031.2500p {vdd}
+ 78968.7500p {vdd}
+ 79031.2500p 0
+ 80968.7500p 0
+ 81031.2500p {vdd}
+ 82968.7500p {vdd}
+ 83031.2500p 0
+ 84968.7500p 0
+ 85031.2500p {vdd}
+ 86968.7500p {vdd}
+ 87031.2500p 0
+ 88968.7500p 0
+ 89031.2500p {vdd}
+ 90968.7500p {vdd}
+ 91031.2500p 0
+ 92968.7500p 0
+ 93031.2500p {vdd}
+ 94968.7500p {vdd}
+ 95031.2500p 0
+ 96968.7500p 0
+ 97031.2500p {vdd}
+ 98968.7500p {vdd}
+ 99031.2500p 0
+ 100968.7500p 0
+ 101031.2500p {vdd}
+ 102968.7500p {vdd}
+ 103031.2500p 0
+ 104968.7500p 0
+ 105031.2500p {vdd}
+ 106968.7500p {vdd}
+ 107031.2500p 0
+ 108968.7500p 0
+ 109031.2500p {vdd}
+ 110968.7500p {vdd}
+ 111031.2500p 0
+ 112968.7500p 0
+ 113031.2500p {vdd}
+ 114968.7500p {vdd}
+ 115031.2500p 0
+ 116968.7500p 0
+ 117031.2500p {vdd}
+ 118968.7500p {vdd}
+ 119031.2500p 0
+ 120968.7500p 0
+ 121031.2500p {vdd}
+ 122968.7500p {vdd}
+ 123031.2500p 0
+ 124968.7500p 0
+ 125031.2500p {vdd}
+ 126968.7500p {vdd}
+ 127031.2500p 0
+ 128968.7500p 0
+ 129031.2500p {vdd}
+ 130968.7500p {vdd}
+ 131031.2500p 0
+ 132968.7500p 0
+ 133031.2500p {vdd}
+ 134968.7500p {vdd}
+ 135031.2500p 0
+ )
vfb fb_src 0 pwl(
+ 0 0
+ 968.7500p 0
+ 1031.2500p {vdd}
+ 2968.7500p {vdd}
+ 3031.2500p 0
+ 4953.7500p 0
+ 5016.2500p {vdd}
+ 6953.7500p {vdd}
+ 7016.2500p 0
+ 8954.7500p 0
+ 9017.2500p {vdd}
+ 10954.7500p {vdd}
+ 11017.2500p 0
+ 12955.7500p 0
+ 13018.2500p {vdd}
+ 14955.7500p {vdd}
+ 15018.2500p 0
+ 16956.7500p 0
+ 17019.2500p {vdd}
+ 18956.7500p {vdd}
+ 19019.2500p 0
+ 20957.7500p 0
+ 21020.2500p {vdd}
+ 22957.7500p {vdd}
+ 23020.2500p 0
+ 24958.7500p 0
+ 25021.2500p {vdd}
+ 26958.7500p {vdd}
+ 27021.2500p 0
+ 28959.7500p 0
+ 29022.2500p {vdd}
+ 30959.7500p {vdd}
+ 31022.2500p 0
+ 32960.7500p 0
+ 33023.2500p {vdd}
+ 34960.7500p {vdd}
+ 35023.2500p 0
+ 36961.7500p 0
+ 37024.2500p {vdd}
+ 38961.7500p {vdd}
+ 39024.2500p 0
+ 40962.7500p 0
+ 41025.2500p {vdd}
+ 42962.7500p {vdd}
+ 43025.2500p 0
+ 44963.7500p 0
+ 45026.2500p {vdd}
+ 46963.7500p {vdd}
+ 47026.2500p 0
+ 48964.7500p 0
+ 49027.2500p {vdd}
+ 50964.7500p {vdd}
+ 51027.2500p 0
+ 52965.7500p 0
+ 53028.2500p {vdd}
+ 54965.7500p {vdd}
+ 55028.2500p 0
+ 56966.7500p 0
+ 57029.2500p {vdd}
+ 58966.7500p {vdd}
+ 59029.2500p 0
+ 60967.7500p 0
+ 61030.2500p {vdd}
+ 62967.7500p {vdd}
+ 63030.2500p 0
+ 64968.7500p 0
+ 65031.2500p {vdd}
+ 66968.7500p {vdd}
+ 67031.2500p 0
+ 68969.7500p 0
+ 69032.2500p {vdd}
+ 70969.7500p {vdd}
+ 71032.2500p 0
+ 72970.7500p 0
+ 73033.2500p {vdd}
+ 74970.7500p {vdd}
+ 75033.2500p 0
+ 76971.7500p 0
+ 77034.2500p {vdd}
+ 78971.7500p {vdd}
+ 79034.2500p 0
+ 80972.7500p 0
+ 81035.2500p {vdd}
+ 82972.7500p {vdd}
+ 83035.2500p 0
+ 84973.7500p 0
+ 85036.2500p {vdd}
+ 86973.7500p {vdd}
+ 87036.2500p 0
+ 88974.7500p 0
+ 89037.2500p {vdd}
+ 90974.7500p {vdd}
+ 91037.2500p 0
+ 92975.7500p 0
+ 93038.2500p {vdd}
+ 94975.7500p {vdd}
+ 95038.2500p 0
+ 96976.7500p 0
+ 97039.2500p {vdd}
+ 98976.7500p {vdd}
+ 99039.2500p 0
+ 100977.7500p 0
+ 101040.2500p {vdd}
+ 102977.7500p {vdd}
+ 103040.2500p 0
+ 104978.7500p 0
+ 105041.2500p {vdd}
+ 106978.7500p {vdd}
+ 107041.2500p 0
+ 108979.7500p 0
+ 109042.2500p {vdd}
+ 110979.7500p {vdd}
+ 111042.2500p 0
+ 112980.7500p 0
+ 113043.2500p {vdd}
+ 114980.7500p {vdd}
+ 115043.2500p 0
+ 116981.7500p 0
+ 117044.2500p {vdd}
+ 118981.7500p {vdd}
+ 119044.2500p 0
+ 120982.7500p 0
+ 121045.2500p {vdd}
+ 122982.7500p {vdd}
+ 123045.2500p 0
+ 124983.7500p 0
+ 125046.2500p {vdd}
+ 126983.7500p {vdd}
+ 127046.2500p 0
+ 128968.7500p 0
+ 129031.2500p {vdd}
+ 130968.7500p {vdd}
+ 131031.2500p 0
+ 132968.7500p 0
+ 133031.2500p {vdd}
+ 134968.7500p {vdd}
+ 135031.2500p 0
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
