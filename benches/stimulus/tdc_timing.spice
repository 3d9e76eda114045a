* Bench sources for tdc_timing, written by benches/gen_stimulus.tcl (do not edit):
*   tclsh benches/gen_stimulus.tcl tdc_timing -release 3.5 -pulse 47.5:50.0 -pulse 67.1:68.8 -pulse 87.3:89.0 -warmup 2 -trail 17 -50 -20 -10 0 10 20 50 none
* 27 cycles, stop at 109000.0000p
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
+ )
vfb fb_src 0 pwl(
+ 0 0
+ 968.7500p 0
+ 1031.2500p {vdd}
+ 2968.7500p {vdd}
+ 3031.2500p 0
+ 4968.7500p 0
+ 5031.2500p {vdd}
+ 6968.7500p {vdd}
+ 7031.2500p 0
+ 8918.7500p 0
+ 8981.2500p {vdd}
+ 10918.7500p {vdd}
+ 10981.2500p 0
+ 12948.7500p 0
+ 13011.2500p {vdd}
+ 14948.7500p {vdd}
+ 15011.2500p 0
+ 16958.7500p 0
+ 17021.2500p {vdd}
+ 18958.7500p {vdd}
+ 19021.2500p 0
+ 20968.7500p 0
+ 21031.2500p {vdd}
+ 22968.7500p {vdd}
+ 23031.2500p 0
+ 24978.7500p 0
+ 25041.2500p {vdd}
+ 26978.7500p {vdd}
+ 27041.2500p 0
+ 28988.7500p 0
+ 29051.2500p {vdd}
+ 30988.7500p {vdd}
+ 31051.2500p 0
+ 33018.7500p 0
+ 33081.2500p {vdd}
+ 35018.7500p {vdd}
+ 35081.2500p 0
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
+ )
vrstn rstn_src 0 pwl(
+ 0 0
+ 3468.7500p 0
+ 3531.2500p {vdd}
+ 47468.7500p {vdd}
+ 47531.2500p 0
+ 49968.7500p 0
+ 50031.2500p {vdd}
+ 67068.7500p {vdd}
+ 67131.2500p 0
+ 68768.7500p 0
+ 68831.2500p {vdd}
+ 87268.7500p {vdd}
+ 87331.2500p 0
+ 88968.7500p 0
+ 89031.2500p {vdd}
+ )
vbrk brk 0 pwl(
+ 0 0
+ 958.7500p 0.1
+ 960.7500p 0
+ 962.7500p 0.1
+ 964.7500p 0
+ 966.7500p 0.1
+ 968.7500p 0
+ 970.7500p 0.1
+ 972.7500p 0
+ 974.7500p 0.1
+ 976.7500p 0
+ 978.7500p 0.1
+ 980.7500p 0
+ 982.7500p 0.1
+ 984.7500p 0
+ 986.7500p 0.1
+ 988.7500p 0
+ 990.7500p 0.1
+ 992.7500p 0
+ 994.7500p 0.1
+ 996.7500p 0
+ 998.7500p 0.1
+ 1000.7500p 0
+ 1002.7500p 0.1
+ 1004.7500p 0
+ 1006.7500p 0.1
+ 1008.7500p 0
+ 1010.7500p 0.1
+ 1012.7500p 0
+ 1014.7500p 0.1
+ 1016.7500p 0
+ 1018.7500p 0.1
+ 1020.7500p 0
+ 1022.7500p 0.1
+ 1024.7500p 0
+ 1026.7500p 0.1
+ 1028.7500p 0
+ 1030.7500p 0.1
+ 1032.7500p 0
+ 1034.7500p 0.1
+ 1036.7500p 0
+ 1038.7500p 0.1
+ 1040.7500p 0
+ 4958.7500p 0.1
+ 4960.7500p 0
+ 4962.7500p 0.1
+ 4964.7500p 0
+ 4966.7500p 0.1
+ 4968.7500p 0
+ 4970.7500p 0.1
+ 4972.7500p 0
+ 4974.7500p 0.1
+ 4976.7500p 0
+ 4978.7500p 0.1
+ 4980.7500p 0
+ 4982.7500p 0.1
+ 4984.7500p 0
+ 4986.7500p 0.1
+ 4988.7500p 0
+ 4990.7500p 0.1
+ 4992.7500p 0
+ 4994.7500p 0.1
+ 4996.7500p 0
+ 4998.7500p 0.1
+ 5000.7500p 0
+ 5002.7500p 0.1
+ 5004.7500p 0
+ 5006.7500p 0.1
+ 5008.7500p 0
+ 5010.7500p 0.1
+ 5012.7500p 0
+ 5014.7500p 0.1
+ 5016.7500p 0
+ 5018.7500p 0.1
+ 5020.7500p 0
+ 5022.7500p 0.1
+ 5024.7500p 0
+ 5026.7500p 0.1
+ 5028.7500p 0
+ 5030.7500p 0.1
+ 5032.7500p 0
+ 5034.7500p 0.1
+ 5036.7500p 0
+ 5038.7500p 0.1
+ 5040.7500p 0
+ 8908.7500p 0.1
+ 8910.7500p 0
+ 8912.7500p 0.1
+ 8914.7500p 0
+ 8916.7500p 0.1
+ 8918.7500p 0
+ 8920.7500p 0.1
+ 8922.7500p 0
+ 8924.7500p 0.1
+ 8926.7500p 0
+ 8928.7500p 0.1
+ 8930.7500p 0
+ 8932.7500p 0.1
+ 8934.7500p 0
+ 8936.7500p 0.1
+ 8938.7500p 0
+ 8940.7500p 0.1
+ 8942.7500p 0
+ 8944.7500p 0.1
+ 8946.7500p 0
+ 8948.7500p 0.1
+ 8950.7500p 0
+ 8952.7500p 0.1
+ 8954.7500p 0
+ 8956.7500p 0.1
+ 8958.7500p 0
+ 8960.7500p 0.1
+ 8962.7500p 0
+ 8964.7500p 0.1
+ 8966.7500p 0
+ 8968.7500p 0.1
+ 8970.7500p 0
+ 8972.7500p 0.1
+ 8974.7500p 0
+ 8976.7500p 0.1
+ 8978.7500p 0
+ 8980.7500p 0.1
+ 8982.7500p 0
+ 8984.7500p 0.1
+ 8986.7500p 0
+ 8988.7500p 0.1
+ 8990.7500p 0
+ 8992.7500p 0.1
+ 8994.7500p 0
+ 8996.7500p 0.1
+ 8998.7500p 0
+ 9000.7500p 0.1
+ 9002.7500p 0
+ 9004.7500p 0.1
+ 9006.7500p 0
+ 9008.7500p 0.1
+ 9010.7500p 0
+ 9012.7500p 0.1
+ 9014.7500p 0
+ 9016.7500p 0.1
+ 9018.7500p 0
+ 9020.7500p 0.1
+ 9022.7500p 0
+ 9024.7500p 0.1
+ 9026.7500p 0
+ 9028.7500p 0.1
+ 9030.7500p 0
+ 9032.7500p 0.1
+ 9034.7500p 0
+ 9036.7500p 0.1
+ 9038.7500p 0
+ 9040.7500p 0.1
+ 12938.7500p 0
+ 12940.7500p 0.1
+ 12942.7500p 0
+ 12944.7500p 0.1
+ 12946.7500p 0
+ 12948.7500p 0.1
+ 12950.7500p 0
+ 12952.7500p 0.1
+ 12954.7500p 0
+ 12956.7500p 0.1
+ 12958.7500p 0
+ 12960.7500p 0.1
+ 12962.7500p 0
+ 12964.7500p 0.1
+ 12966.7500p 0
+ 12968.7500p 0.1
+ 12970.7500p 0
+ 12972.7500p 0.1
+ 12974.7500p 0
+ 12976.7500p 0.1
+ 12978.7500p 0
+ 12980.7500p 0.1
+ 12982.7500p 0
+ 12984.7500p 0.1
+ 12986.7500p 0
+ 12988.7500p 0.1
+ 12990.7500p 0
+ 12992.7500p 0.1
+ 12994.7500p 0
+ 12996.7500p 0.1
+ 12998.7500p 0
+ 13000.7500p 0.1
+ 13002.7500p 0
+ 13004.7500p 0.1
+ 13006.7500p 0
+ 13008.7500p 0.1
+ 13010.7500p 0
+ 13012.7500p 0.1
+ 13014.7500p 0
+ 13016.7500p 0.1
+ 13018.7500p 0
+ 13020.7500p 0.1
+ 13022.7500p 0
+ 13024.7500p 0.1
+ 13026.7500p 0
+ 13028.7500p 0.1
+ 13030.7500p 0
+ 13032.7500p 0.1
+ 13034.7500p 0
+ 13036.7500p 0.1
+ 13038.7500p 0
+ 13040.7500p 0.1
+ 16948.7500p 0
+ 16950.7500p 0.1
+ 16952.7500p 0
+ 16954.7500p 0.1
+ 16956.7500p 0
+ 16958.7500p 0.1
+ 16960.7500p 0
+ 16962.7500p 0.1
+ 16964.7500p 0
+ 16966.7500p 0.1
+ 16968.7500p 0
+ 16970.7500p 0.1
+ 16972.7500p 0
+ 16974.7500p 0.1
+ 16976.7500p 0
+ 16978.7500p 0.1
+ 16980.7500p 0
+ 16982.7500p 0.1
+ 16984.7500p 0
+ 16986.7500p 0.1
+ 16988.7500p 0
+ 16990.7500p 0.1
+ 16992.7500p 0
+ 16994.7500p 0.1
+ 16996.7500p 0
+ 16998.7500p 0.1
+ 17000.7500p 0
+ 17002.7500p 0.1
+ 17004.7500p 0
+ 17006.7500p 0.1
+ 17008.7500p 0
+ 17010.7500p 0.1
+ 17012.7500p 0
+ 17014.7500p 0.1
+ 17016.7500p 0
+ 17018.7500p 0.1
+ 17020.7500p 0
+ 17022.7500p 0.1
+ 17024.7500p 0
+ 17026.7500p 0.1
+ 17028.7500p 0
+ 17030.7500p 0.1
+ 17032.7500p 0
+ 17034.7500p 0.1
+ 17036.7500p 0
+ 17038.7500p 0.1
+ 17040.7500p 0
+ 20958.7500p 0.1
+ 20960.7500p 0
+ 20962.7500p 0.1
+ 20964.7500p 0
+ 20966.7500p 0.1
+ 20968.7500p 0
+ 20970.7500p 0.1
+ 20972.7500p 0
+ 20974.7500p 0.1
+ 20976.7500p 0
+ 20978.7500p 0.1
+ 20980.7500p 0
+ 20982.7500p 0.1
+ 20984.7500p 0
+ 20986.7500p 0.1
+ 20988.7500p 0
+ 20990.7500p 0.1
+ 20992.7500p 0
+ 20994.7500p 0.1
+ 20996.7500p 0
+ 20998.7500p 0.1
+ 21000.7500p 0
+ 21002.7500p 0.1
+ 21004.7500p 0
+ 21006.7500p 0.1
+ 21008.7500p 0
+ 21010.7500p 0.1
+ 21012.7500p 0
+ 21014.7500p 0.1
+ 21016.7500p 0
+ 21018.7500p 0.1
+ 21020.7500p 0
+ 21022.7500p 0.1
+ 21024.7500p 0
+ 21026.7500p 0.1
+ 21028.7500p 0
+ 21030.7500p 0.1
+ 21032.7500p 0
+ 21034.7500p 0.1
+ 21036.7500p 0
+ 21038.7500p 0.1
+ 21040.7500p 0
+ 24958.7500p 0.1
+ 24960.7500p 0
+ 24962.7500p 0.1
+ 24964.7500p 0
+ 24966.7500p 0.1
+ 24968.7500p 0
+ 24970.7500p 0.1
+ 24972.7500p 0
+ 24974.7500p 0.1
+ 24976.7500p 0
+ 24978.7500p 0.1
+ 24980.7500p 0
+ 24982.7500p 0.1
+ 24984.7500p 0
+ 24986.7500p 0.1
+ 24988.7500p 0
+ 24990.7500p 0.1
+ 24992.7500p 0
+ 24994.7500p 0.1
+ 24996.7500p 0
+ 24998.7500p 0.1
+ 25000.7500p 0
+ 25002.7500p 0.1
+ 25004.7500p 0
+ 25006.7500p 0.1
+ 25008.7500p 0
+ 25010.7500p 0.1
+ 25012.7500p 0
+ 25014.7500p 0.1
+ 25016.7500p 0
+ 25018.7500p 0.1
+ 25020.7500p 0
+ 25022.7500p 0.1
+ 25024.7500p 0
+ 25026.7500p 0.1
+ 25028.7500p 0
+ 25030.7500p 0.1
+ 25032.7500p 0
+ 25034.7500p 0.1
+ 25036.7500p 0
+ 25038.7500p 0.1
+ 25040.7500p 0
+ 25042.7500p 0.1
+ 25044.7500p 0
+ 25046.7500p 0.1
+ 25048.7500p 0
+ 25050.7500p 0.1
+ 28958.7500p 0
+ 28960.7500p 0.1
+ 28962.7500p 0
+ 28964.7500p 0.1
+ 28966.7500p 0
+ 28968.7500p 0.1
+ 28970.7500p 0
+ 28972.7500p 0.1
+ 28974.7500p 0
+ 28976.7500p 0.1
+ 28978.7500p 0
+ 28980.7500p 0.1
+ 28982.7500p 0
+ 28984.7500p 0.1
+ 28986.7500p 0
+ 28988.7500p 0.1
+ 28990.7500p 0
+ 28992.7500p 0.1
+ 28994.7500p 0
+ 28996.7500p 0.1
+ 28998.7500p 0
+ 29000.7500p 0.1
+ 29002.7500p 0
+ 29004.7500p 0.1
+ 29006.7500p 0
+ 29008.7500p 0.1
+ 29010.7500p 0
+ 29012.7500p 0.1
+ 29014.7500p 0
+ 29016.7500p 0.1
+ 29018.7500p 0
+ 29020.7500p 0.1
+ 29022.7500p 0
+ 29024.7500p 0.1
+ 29026.7500p 0
+ 29028.7500p 0.1
+ 29030.7500p 0
+ 29032.7500p 0.1
+ 29034.7500p 0
+ 29036.7500p 0.1
+ 29038.7500p 0
+ 29040.7500p 0.1
+ 29042.7500p 0
+ 29044.7500p 0.1
+ 29046.7500p 0
+ 29048.7500p 0.1
+ 29050.7500p 0
+ 29052.7500p 0.1
+ 29054.7500p 0
+ 29056.7500p 0.1
+ 29058.7500p 0
+ 29060.7500p 0.1
+ 32958.7500p 0
+ 32960.7500p 0.1
+ 32962.7500p 0
+ 32964.7500p 0.1
+ 32966.7500p 0
+ 32968.7500p 0.1
+ 32970.7500p 0
+ 32972.7500p 0.1
+ 32974.7500p 0
+ 32976.7500p 0.1
+ 32978.7500p 0
+ 32980.7500p 0.1
+ 32982.7500p 0
+ 32984.7500p 0.1
+ 32986.7500p 0
+ 32988.7500p 0.1
+ 32990.7500p 0
+ 32992.7500p 0.1
+ 32994.7500p 0
+ 32996.7500p 0.1
+ 32998.7500p 0
+ 33000.7500p 0.1
+ 33002.7500p 0
+ 33004.7500p 0.1
+ 33006.7500p 0
+ 33008.7500p 0.1
+ 33010.7500p 0
+ 33012.7500p 0.1
+ 33014.7500p 0
+ 33016.7500p 0.1
+ 33018.7500p 0
+ 33020.7500p 0.1
+ 33022.7500p 0
+ 33024.7500p 0.1
+ 33026.7500p 0
+ 33028.7500p 0.1
+ 33030.7500p 0
+ 33032.7500p 0.1
+ 33034.7500p 0
+ 33036.7500p 0.1
+ 33038.7500p 0
+ 33040.7500p 0.1
+ 33042.7500p 0
+ 33044.7500p 0.1
+ 33046.7500p 0
+ 33048.7500p 0.1
+ 33050.7500p 0
+ 33052.7500p 0.1
+ 33054.7500p 0
+ 33056.7500p 0.1
+ 33058.7500p 0
+ 33060.7500p 0.1
+ 33062.7500p 0
+ 33064.7500p 0.1
+ 33066.7500p 0
+ 33068.7500p 0.1
+ 33070.7500p 0
+ 33072.7500p 0.1
+ 33074.7500p 0
+ 33076.7500p 0.1
+ 33078.7500p 0
+ 33080.7500p 0.1
+ 33082.7500p 0
+ 33084.7500p 0.1
+ 33086.7500p 0
+ 33088.7500p 0.1
+ 33090.7500p 0
+ 36958.7500p 0.1
+ 36960.7500p 0
+ 36962.7500p 0.1
+ 36964.7500p 0
+ 36966.7500p 0.1
+ 36968.7500p 0
+ 36970.7500p 0.1
+ 36972.7500p 0
+ 36974.7500p 0.1
+ 36976.7500p 0
+ 36978.7500p 0.1
+ 36980.7500p 0
+ 36982.7500p 0.1
+ 36984.7500p 0
+ 36986.7500p 0.1
+ 36988.7500p 0
+ 36990.7500p 0.1
+ 36992.7500p 0
+ 36994.7500p 0.1
+ 36996.7500p 0
+ 36998.7500p 0.1
+ 37000.7500p 0
+ 37002.7500p 0.1
+ 37004.7500p 0
+ 37006.7500p 0.1
+ 37008.7500p 0
+ 37010.7500p 0.1
+ 37012.7500p 0
+ 37014.7500p 0.1
+ 37016.7500p 0
+ 37018.7500p 0.1
+ 37020.7500p 0
+ 37022.7500p 0.1
+ 37024.7500p 0
+ 37026.7500p 0.1
+ 37028.7500p 0
+ 37030.7500p 0.1
+ 37032.7500p 0
+ 37034.7500p 0.1
+ 37036.7500p 0
+ 37038.7500p 0.1
+ 37040.7500p 0
+ 40958.7500p 0.1
+ 40960.7500p 0
+ 40962.7500p 0.1
+ 40964.7500p 0
+ 40966.7500p 0.1
+ 40968.7500p 0
+ 40970.7500p 0.1
+ 40972.7500p 0
+ 40974.7500p 0.1
+ 40976.7500p 0
+ 40978.7500p 0.1
+ 40980.7500p 0
+ 40982.7500p 0.1
+ 40984.7500p 0
+ 40986.7500p 0.1
+ 40988.7500p 0
+ 40990.7500p 0.1
+ 40992.7500p 0
+ 40994.7500p 0.1
+ 40996.7500p 0
+ 40998.7500p 0.1
+ 41000.7500p 0
+ 41002.7500p 0.1
+ 41004.7500p 0
+ 41006.7500p 0.1
+ 41008.7500p 0
+ 41010.7500p 0.1
+ 41012.7500p 0
+ 41014.7500p 0.1
+ 41016.7500p 0
+ 41018.7500p 0.1
+ 41020.7500p 0
+ 41022.7500p 0.1
+ 41024.7500p 0
+ 41026.7500p 0.1
+ 41028.7500p 0
+ 41030.7500p 0.1
+ 41032.7500p 0
+ 41034.7500p 0.1
+ 41036.7500p 0
+ 41038.7500p 0.1
+ 41040.7500p 0
+ 44958.7500p 0.1
+ 44960.7500p 0
+ 44962.7500p 0.1
+ 44964.7500p 0
+ 44966.7500p 0.1
+ 44968.7500p 0
+ 44970.7500p 0.1
+ 44972.7500p 0
+ 44974.7500p 0.1
+ 44976.7500p 0
+ 44978.7500p 0.1
+ 44980.7500p 0
+ 44982.7500p 0.1
+ 44984.7500p 0
+ 44986.7500p 0.1
+ 44988.7500p 0
+ 44990.7500p 0.1
+ 44992.7500p 0
+ 44994.7500p 0.1
+ 44996.7500p 0
+ 44998.7500p 0.1
+ 45000.7500p 0
+ 45002.7500p 0.1
+ 45004.7500p 0
+ 45006.7500p 0.1
+ 45008.7500p 0
+ 45010.7500p 0.1
+ 45012.7500p 0
+ 45014.7500p 0.1
+ 45016.7500p 0
+ 45018.7500p 0.1
+ 45020.7500p 0
+ 45022.7500p 0.1
+ 45024.7500p 0
+ 45026.7500p 0.1
+ 45028.7500p 0
+ 45030.7500p 0.1
+ 45032.7500p 0
+ 45034.7500p 0.1
+ 45036.7500p 0
+ 45038.7500p 0.1
+ 45040.7500p 0
+ 48958.7500p 0.1
+ 48960.7500p 0
+ 48962.7500p 0.1
+ 48964.7500p 0
+ 48966.7500p 0.1
+ 48968.7500p 0
+ 48970.7500p 0.1
+ 48972.7500p 0
+ 48974.7500p 0.1
+ 48976.7500p 0
+ 48978.7500p 0.1
+ 48980.7500p 0
+ 48982.7500p 0.1
+ 48984.7500p 0
+ 48986.7500p 0.1
+ 48988.7500p 0
+ 48990.7500p 0.1
+ 48992.7500p 0
+ 48994.7500p 0.1
+ 48996.7500p 0
+ 48998.7500p 0.1
+ 49000.7500p 0
+ 49002.7500p 0.1
+ 49004.7500p 0
+ 49006.7500p 0.1
+ 49008.7500p 0
+ 49010.7500p 0.1
+ 49012.7500p 0
+ 49014.7500p 0.1
+ 49016.7500p 0
+ 49018.7500p 0.1
+ 49020.7500p 0
+ 49022.7500p 0.1
+ 49024.7500p 0
+ 49026.7500p 0.1
+ 49028.7500p 0
+ 49030.7500p 0.1
+ 49032.7500p 0
+ 49034.7500p 0.1
+ 49036.7500p 0
+ 49038.7500p 0.1
+ 49040.7500p 0
+ 52958.7500p 0.1
+ 52960.7500p 0
+ 52962.7500p 0.1
+ 52964.7500p 0
+ 52966.7500p 0.1
+ 52968.7500p 0
+ 52970.7500p 0.1
+ 52972.7500p 0
+ 52974.7500p 0.1
+ 52976.7500p 0
+ 52978.7500p 0.1
+ 52980.7500p 0
+ 52982.7500p 0.1
+ 52984.7500p 0
+ 52986.7500p 0.1
+ 52988.7500p 0
+ 52990.7500p 0.1
+ 52992.7500p 0
+ 52994.7500p 0.1
+ 52996.7500p 0
+ 52998.7500p 0.1
+ 53000.7500p 0
+ 53002.7500p 0.1
+ 53004.7500p 0
+ 53006.7500p 0.1
+ 53008.7500p 0
+ 53010.7500p 0.1
+ 53012.7500p 0
+ 53014.7500p 0.1
+ 53016.7500p 0
+ 53018.7500p 0.1
+ 53020.7500p 0
+ 53022.7500p 0.1
+ 53024.7500p 0
+ 53026.7500p 0.1
+ 53028.7500p 0
+ 53030.7500p 0.1
+ 53032.7500p 0
+ 53034.7500p 0.1
+ 53036.7500p 0
+ 53038.7500p 0.1
+ 53040.7500p 0
+ 56958.7500p 0.1
+ 56960.7500p 0
+ 56962.7500p 0.1
+ 56964.7500p 0
+ 56966.7500p 0.1
+ 56968.7500p 0
+ 56970.7500p 0.1
+ 56972.7500p 0
+ 56974.7500p 0.1
+ 56976.7500p 0
+ 56978.7500p 0.1
+ 56980.7500p 0
+ 56982.7500p 0.1
+ 56984.7500p 0
+ 56986.7500p 0.1
+ 56988.7500p 0
+ 56990.7500p 0.1
+ 56992.7500p 0
+ 56994.7500p 0.1
+ 56996.7500p 0
+ 56998.7500p 0.1
+ 57000.7500p 0
+ 57002.7500p 0.1
+ 57004.7500p 0
+ 57006.7500p 0.1
+ 57008.7500p 0
+ 57010.7500p 0.1
+ 57012.7500p 0
+ 57014.7500p 0.1
+ 57016.7500p 0
+ 57018.7500p 0.1
+ 57020.7500p 0
+ 57022.7500p 0.1
+ 57024.7500p 0
+ 57026.7500p 0.1
+ 57028.7500p 0
+ 57030.7500p 0.1
+ 57032.7500p 0
+ 57034.7500p 0.1
+ 57036.7500p 0
+ 57038.7500p 0.1
+ 57040.7500p 0
+ 60958.7500p 0.1
+ 60960.7500p 0
+ 60962.7500p 0.1
+ 60964.7500p 0
+ 60966.7500p 0.1
+ 60968.7500p 0
+ 60970.7500p 0.1
+ 60972.7500p 0
+ 60974.7500p 0.1
+ 60976.7500p 0
+ 60978.7500p 0.1
+ 60980.7500p 0
+ 60982.7500p 0.1
+ 60984.7500p 0
+ 60986.7500p 0.1
+ 60988.7500p 0
+ 60990.7500p 0.1
+ 60992.7500p 0
+ 60994.7500p 0.1
+ 60996.7500p 0
+ 60998.7500p 0.1
+ 61000.7500p 0
+ 61002.7500p 0.1
+ 61004.7500p 0
+ 61006.7500p 0.1
+ 61008.7500p 0
+ 61010.7500p 0.1
+ 61012.7500p 0
+ 61014.7500p 0.1
+ 61016.7500p 0
+ 61018.7500p 0.1
+ 61020.7500p 0
+ 61022.7500p 0.1
+ 61024.7500p 0
+ 61026.7500p 0.1
+ 61028.7500p 0
+ 61030.7500p 0.1
+ 61032.7500p 0
+ 61034.7500p 0.1
+ 61036.7500p 0
+ 61038.7500p 0.1
+ 61040.7500p 0
+ 64958.7500p 0.1
+ 64960.7500p 0
+ 64962.7500p 0.1
+ 64964.7500p 0
+ 64966.7500p 0.1
+ 64968.7500p 0
+ 64970.7500p 0.1
+ 64972.7500p 0
+ 64974.7500p 0.1
+ 64976.7500p 0
+ 64978.7500p 0.1
+ 64980.7500p 0
+ 64982.7500p 0.1
+ 64984.7500p 0
+ 64986.7500p 0.1
+ 64988.7500p 0
+ 64990.7500p 0.1
+ 64992.7500p 0
+ 64994.7500p 0.1
+ 64996.7500p 0
+ 64998.7500p 0.1
+ 65000.7500p 0
+ 65002.7500p 0.1
+ 65004.7500p 0
+ 65006.7500p 0.1
+ 65008.7500p 0
+ 65010.7500p 0.1
+ 65012.7500p 0
+ 65014.7500p 0.1
+ 65016.7500p 0
+ 65018.7500p 0.1
+ 65020.7500p 0
+ 65022.7500p 0.1
+ 65024.7500p 0
+ 65026.7500p 0.1
+ 65028.7500p 0
+ 65030.7500p 0.1
+ 65032.7500p 0
+ 65034.7500p 0.1
+ 65036.7500p 0
+ 65038.7500p 0.1
+ 65040.7500p 0
+ 68958.7500p 0.1
+ 68960.7500p 0
+ 68962.7500p 0.1
+ 68964.7500p 0
+ 68966.7500p 0.1
+ 68968.7500p 0
+ 68970.7500p 0.1
+ 68972.7500p 0
+ 68974.7500p 0.1
+ 68976.7500p 0
+ 68978.7500p 0.1
+ 68980.7500p 0
+ 68982.7500p 0.1
+ 68984.7500p 0
+ 68986.7500p 0.1
+ 68988.7500p 0
+ 68990.7500p 0.1
+ 68992.7500p 0
+ 68994.7500p 0.1
+ 68996.7500p 0
+ 68998.7500p 0.1
+ 69000.7500p 0
+ 69002.7500p 0.1
+ 69004.7500p 0
+ 69006.7500p 0.1
+ 69008.7500p 0
+ 69010.7500p 0.1
+ 69012.7500p 0
+ 69014.7500p 0.1
+ 69016.7500p 0
+ 69018.7500p 0.1
+ 69020.7500p 0
+ 69022.7500p 0.1
+ 69024.7500p 0
+ 69026.7500p 0.1
+ 69028.7500p 0
+ 69030.7500p 0.1
+ 69032.7500p 0
+ 69034.7500p 0.1
+ 69036.7500p 0
+ 69038.7500p 0.1
+ 69040.7500p 0
+ 72958.7500p 0.1
+ 72960.7500p 0
+ 72962.7500p 0.1
+ 72964.7500p 0
+ 72966.7500p 0.1
+ 72968.7500p 0
+ 72970.7500p 0.1
+ 72972.7500p 0
+ 72974.7500p 0.1
+ 72976.7500p 0
+ 72978.7500p 0.1
+ 72980.7500p 0
+ 72982.7500p 0.1
+ 72984.7500p 0
+ 72986.7500p 0.1
+ 72988.7500p 0
+ 72990.7500p 0.1
+ 72992.7500p 0
+ 72994.7500p 0.1
+ 72996.7500p 0
+ 72998.7500p 0.1
+ 73000.7500p 0
+ 73002.7500p 0.1
+ 73004.7500p 0
+ 73006.7500p 0.1
+ 73008.7500p 0
+ 73010.7500p 0.1
+ 73012.7500p 0
+ 73014.7500p 0.1
+ 73016.7500p 0
+ 73018.7500p 0.1
+ 73020.7500p 0
+ 73022.7500p 0.1
+ 73024.7500p 0
+ 73026.7500p 0.1
+ 73028.7500p 0
+ 73030.7500p 0.1
+ 73032.7500p 0
+ 73034.7500p 0.1
+ 73036.7500p 0
+ 73038.7500p 0.1
+ 73040.7500p 0
+ 76958.7500p 0.1
+ 76960.7500p 0
+ 76962.7500p 0.1
+ 76964.7500p 0
+ 76966.7500p 0.1
+ 76968.7500p 0
+ 76970.7500p 0.1
+ 76972.7500p 0
+ 76974.7500p 0.1
+ 76976.7500p 0
+ 76978.7500p 0.1
+ 76980.7500p 0
+ 76982.7500p 0.1
+ 76984.7500p 0
+ 76986.7500p 0.1
+ 76988.7500p 0
+ 76990.7500p 0.1
+ 76992.7500p 0
+ 76994.7500p 0.1
+ 76996.7500p 0
+ 76998.7500p 0.1
+ 77000.7500p 0
+ 77002.7500p 0.1
+ 77004.7500p 0
+ 77006.7500p 0.1
+ 77008.7500p 0
+ 77010.7500p 0.1
+ 77012.7500p 0
+ 77014.7500p 0.1
+ 77016.7500p 0
+ 77018.7500p 0.1
+ 77020.7500p 0
+ 77022.7500p 0.1
+ 77024.7500p 0
+ 77026.7500p 0.1
+ 77028.7500p 0
+ 77030.7500p 0.1
+ 77032.7500p 0
+ 77034.7500p 0.1
+ 77036.7500p 0
+ 77038.7500p 0.1
+ 77040.7500p 0
+ 80958.7500p 0.1
+ 80960.7500p 0
+ 80962.7500p 0.1
+ 80964.7500p 0
+ 80966.7500p 0.1
+ 80968.7500p 0
+ 80970.7500p 0.1
+ 80972.7500p 0
+ 80974.7500p 0.1
+ 80976.7500p 0
+ 80978.7500p 0.1
+ 80980.7500p 0
+ 80982.7500p 0.1
+ 80984.7500p 0
+ 80986.7500p 0.1
+ 80988.7500p 0
+ 80990.7500p 0.1
+ 80992.7500p 0
+ 80994.7500p 0.1
+ 80996.7500p 0
+ 80998.7500p 0.1
+ 81000.7500p 0
+ 81002.7500p 0.1
+ 81004.7500p 0
+ 81006.7500p 0.1
+ 81008.7500p 0
+ 81010.7500p 0.1
+ 81012.7500p 0
+ 81014.7500p 0.1
+ 81016.7500p 0
+ 81018.7500p 0.1
+ 81020.7500p 0
+ 81022.7500p 0.1
+ 81024.7500p 0
+ 81026.7500p 0.1
+ 81028.7500p 0
+ 81030.7500p 0.1
+ 81032.7500p 0
+ 81034.7500p 0.1
+ 81036.7500p 0
+ 81038.7500p 0.1
+ 81040.7500p 0
+ 84958.7500p 0.1
+ 84960.7500p 0
+ 84962.7500p 0.1
+ 84964.7500p 0
+ 84966.7500p 0.1
+ 84968.7500p 0
+ 84970.7500p 0.1
+ 84972.7500p 0
+ 84974.7500p 0.1
+ 84976.7500p 0
+ 84978.7500p 0.1
+ 84980.7500p 0
+ 84982.7500p 0.1
+ 84984.7500p 0
+ 84986.7500p 0.1
+ 84988.7500p 0
+ 84990.7500p 0.1
+ 84992.7500p 0
+ 84994.7500p 0.1
+ 84996.7500p 0
+ 84998.7500p 0.1
+ 85000.7500p 0
+ 85002.7500p 0.1
+ 85004.7500p 0
+ 85006.7500p 0.1
+ 85008.7500p 0
+ 85010.7500p 0.1
+ 85012.7500p 0
+ 85014.7500p 0.1
+ 85016.7500p 0
+ 85018.7500p 0.1
+ 85020.7500p 0
+ 85022.7500p 0.1
+ 85024.7500p 0
+ 85026.7500p 0.1
+ 85028.7500p 0
+ 85030.7500p 0.1
+ 85032.7500p 0
+ 85034.7500p 0.1
+ 85036.7500p 0
+ 85038.7500p 0.1
+ 85040.7500p 0
+ 88958.7500p 0.1
+ 88960.7500p 0
+ 88962.7500p 0.1
+ 88964.7500p 0
+ 88966.7500p 0.1
+ 88968.7500p 0
+ 88970.7500p 0.1
+ 88972.7500p 0
+ 88974.7500p 0.1
+ 88976.7500p 0
+ 88978.7500p 0.1
+ 88980.7500p 0
+ 88982.7500p 0.1
+ 88984.7500p 0
+ 88986.7500p 0.1
+ 88988.7500p 0
+ 88990.7500p 0.1
+ 88992.7500p 0
+ 88994.7500p 0.1
+ 88996.7500p 0
+ 88998.7500p 0.1
+ 89000.7500p 0
+ 89002.7500p 0.1
+ 89004.7500p 0
+ 89006.7500p 0.1
+ 89008.7500p 0
+ 89010.7500p 0.1
+ 89012.7500p 0
+ 89014.7500p 0.1
+ 89016.7500p 0
+ 89018.7500p 0.1
+ 89020.7500p 0
+ 89022.7500p 0.1
+ 89024.7500p 0
+ 89026.7500p 0.1
+ 89028.7500p 0
+ 89030.7500p 0.1
+ 89032.7500p 0
+ 89034.7500p 0.1
+ 89036.7500p 0
+ 89038.7500p 0.1
+ 89040.7500p 0
+ 92958.7500p 0.1
+ 92960.7500p 0
+ 92962.7500p 0.1
+ 92964.7500p 0
+ 92966.7500p 0.1
+ 92968.7500p 0
+ 92970.7500p 0.1
+ 92972.7500p 0
+ 92974.7500p 0.1
+ 92976.7500p 0
+ 92978.7500p 0.1
+ 92980.7500p 0
+ 92982.7500p 0.1
+ 92984.7500p 0
+ 92986.7500p 0.1
+ 92988.7500p 0
+ 92990.7500p 0.1
+ 92992.7500p 0
+ 92994.7500p 0.1
+ 92996.7500p 0
+ 92998.7500p 0.1
+ 93000.7500p 0
+ 93002.7500p 0.1
+ 93004.7500p 0
+ 93006.7500p 0.1
+ 93008.7500p 0
+ 93010.7500p 0.1
+ 93012.7500p 0
+ 93014.7500p 0.1
+ 93016.7500p 0
+ 93018.7500p 0.1
+ 93020.7500p 0
+ 93022.7500p 0.1
+ 93024.7500p 0
+ 93026.7500p 0.1
+ 93028.7500p 0
+ 93030.7500p 0.1
+ 93032.7500p 0
+ 93034.7500p 0.1
+ 93036.7500p 0
+ 93038.7500p 0.1
+ 93040.7500p 0
+ 96958.7500p 0.1
+ 96960.7500p 0
+ 96962.7500p 0.1
+ 96964.7500p 0
+ 96966.7500p 0.1
+ 96968.7500p 0
+ 96970.7500p 0.1
+ 96972.7500p 0
+ 96974.7500p 0.1
+ 96976.7500p 0
+ 96978.7500p 0.1
+ 96980.7500p 0
+ 96982.7500p 0.1
+ 96984.7500p 0
+ 96986.7500p 0.1
+ 96988.7500p 0
+ 96990.7500p 0.1
+ 96992.7500p 0
+ 96994.7500p 0.1
+ 96996.7500p 0
+ 96998.7500p 0.1
+ 97000.7500p 0
+ 97002.7500p 0.1
+ 97004.7500p 0
+ 97006.7500p 0.1
+ 97008.7500p 0
+ 97010.7500p 0.1
+ 97012.7500p 0
+ 97014.7500p 0.1
+ 97016.7500p 0
+ 97018.7500p 0.1
+ 97020.7500p 0
+ 97022.7500p 0.1
+ 97024.7500p 0
+ 97026.7500p 0.1
+ 97028.7500p 0
+ 97030.7500p 0.1
+ 97032.7500p 0
+ 97034.7500p 0.1
+ 97036.7500p 0
+ 97038.7500p 0.1
+ 97040.7500p 0
+ 100958.7500p 0.1
+ 100960.7500p 0
+ 100962.7500p 0.1
+ 100964.7500p 0
+ 100966.7500p 0.1
+ 100968.7500p 0
+ 100970.7500p 0.1
+ 100972.7500p 0
+ 100974.7500p 0.1
+ 100976.7500p 0
+ 100978.7500p 0.1
+ 100980.7500p 0
+ 100982.7500p 0.1
+ 100984.7500p 0
+ 100986.7500p 0.1
+ 100988.7500p 0
+ 100990.7500p 0.1
+ 100992.7500p 0
+ 100994.7500p 0.1
+ 100996.7500p 0
+ 100998.7500p 0.1
+ 101000.7500p 0
+ 101002.7500p 0.1
+ 101004.7500p 0
+ 101006.7500p 0.1
+ 101008.7500p 0
+ 101010.7500p 0.1
+ 101012.7500p 0
+ 101014.7500p 0.1
+ 101016.7500p 0
+ 101018.7500p 0.1
+ 101020.7500p 0
+ 101022.7500p 0.1
+ 101024.7500p 0
+ 101026.7500p 0.1
+ 101028.7500p 0
+ 101030.7500p 0.1
+ 101032.7500p 0
+ 101034.7500p 0.1
+ 101036.7500p 0
+ 101038.7500p 0.1
+ 101040.7500p 0
+ 104958.7500p 0.1
+ 104960.7500p 0
+ 104962.7500p 0.1
+ 104964.7500p 0
+ 104966.7500p 0.1
+ 104968.7500p 0
+ 104970.7500p 0.1
+ 104972.7500p 0
+ 104974.7500p 0.1
+ 104976.7500p 0
+ 104978.7500p 0.1
+ 104980.7500p 0
+ 104982.7500p 0.1
+ 104984.7500p 0
+ 104986.7500p 0.1
+ 104988.7500p 0
+ 104990.7500p 0.1
+ 104992.7500p 0
+ 104994.7500p 0.1
+ 104996.7500p 0
+ 104998.7500p 0.1
+ 105000.7500p 0
+ 105002.7500p 0.1
+ 105004.7500p 0
+ 105006.7500p 0.1
+ 105008.7500p 0
+ 105010.7500p 0.1
+ 105012.7500p 0
+ 105014.7500p 0.1
+ 105016.7500p 0
+ 105018.7500p 0.1
+ 105020.7500p 0
+ 105022.7500p 0.1
+ 105024.7500p 0
+ 105026.7500p 0.1
+ 105028.7500p 0
+ 105030.7500p 0.1
+ 105032.7500p 0
+ 105034.7500p 0.1
+ 105036.7500p 0
+ 105038.7500p 0.1
+ 105040.7500p 0
+ )
rbrk brk 0 1k
