* Bench sources for tdc_random, written by benches/gen_stimulus.tcl (do not edit):
*   tclsh benches/gen_stimulus.tcl tdc_random -release 2.0 -trail 0 -clocks 2 -random 24:2503:10
* 27 cycles, stop at 109000.0000p
* random Tin (ps): -5.22 -4.40 -9.97 0.33 -8.90 5.05 -6.03 -4.42 0.73 8.11 -8.02 8.13 0.68 6.29 6.79 7.74 -4.63 3.79 -3.88 9.35 9.84 -5.83 7.65 9.11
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
+ )
vfb fb_src 0 pwl(
+ 0 0
+ 968.7500p 0
+ 1031.2500p {vdd}
+ 2968.7500p {vdd}
+ 3031.2500p 0
+ 4963.5300p 0
+ 5026.0300p {vdd}
+ 6963.5300p {vdd}
+ 7026.0300p 0
+ 8964.3500p 0
+ 9026.8500p {vdd}
+ 10964.3500p {vdd}
+ 11026.8500p 0
+ 12958.7800p 0
+ 13021.2800p {vdd}
+ 14958.7800p {vdd}
+ 15021.2800p 0
+ 16969.0800p 0
+ 17031.5800p {vdd}
+ 18969.0800p {vdd}
+ 19031.5800p 0
+ 20959.8500p 0
+ 21022.3500p {vdd}
+ 22959.8500p {vdd}
+ 23022.3500p 0
+ 24973.8000p 0
+ 25036.3000p {vdd}
+ 26973.8000p {vdd}
+ 27036.3000p 0
+ 28962.7200p 0
+ 29025.2200p {vdd}
+ 30962.7200p {vdd}
+ 31025.2200p 0
+ 32964.3300p 0
+ 33026.8300p {vdd}
+ 34964.3300p {vdd}
+ 35026.8300p 0
+ 36969.4800p 0
+ 37031.9800p {vdd}
+ 38969.4800p {vdd}
+ 39031.9800p 0
+ 40976.8600p 0
+ 41039.3600p {vdd}
+ 42976.8600p {vdd}
+ 43039.3600p 0
+ 44960.7300p 0
+ 45023.2300p {vdd}
+ 46960.7300p {vdd}
+ 47023.2300p 0
+ 48976.8800p 0
+ 49039.3800p {vdd}
+ 50976.8800p {vdd}
+ 51039.3800p 0
+ 52969.4300p 0
+ 53031.9300p {vdd}
+ 54969.4300p {vdd}
+ 55031.9300p 0
+ 56975.0400p 0
+ 57037.5400p {vdd}
+ 58975.0400p {vdd}
+ 59037.5400p 0
+ 60975.5400p 0
+ 61038.0400p {vdd}
+ 62975.5400p {vdd}
+ 63038.0400p 0
+ 64976.4900p 0
+ 65038.9900p {vdd}
+ 66976.4900p {vdd}
+ 67038.9900p 0
+ 68964.1200p 0
+ 69026.6200p {vdd}
+ 70964.1200p {vdd}
+ 71026.6200p 0
+ 72972.5400p 0
+ 73035.0400p {vdd}
+ 74972.5400p {vdd}
+ 75035.0400p 0
+ 76964.8700p 0
+ 77027.3700p {vdd}
+ 78964.8700p {vdd}
+ 79027.3700p 0
+ 80978.1000p 0
+ 81040.6000p {vdd}
+ 82978.1000p {vdd}
+ 83040.6000p 0
+ 84978.5900p 0
+ 85041.0900p {vdd}
+ 86978.5900p {vdd}
+ 87041.0900p 0
+ 88962.9200p 0
+ 89025.4200p {vdd}
+ 90962.9200p {vdd}
+ 91025.4200p 0
+ 92976.4000p 0
+ 93038.9000p {vdd}
+ 94976.4000p {vdd}
+ 95038.9000p 0
+ 96977.8600p 0
+ 97040.3600p {vdd}
+ 98977.8600p {vdd}
+ 99040.3600p 0
+ )
vrstn rstn_src 0 pwl(
+ 0 0
+ 1968.7500p 0
+ 2031.2500p {vdd}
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
+ 4953.5300p 0.1
+ 4955.5300p 0
+ 4957.5300p 0.1
+ 4959.5300p 0
+ 4961.5300p 0.1
+ 4963.5300p 0
+ 4965.5300p 0.1
+ 4967.5300p 0
+ 4969.5300p 0.1
+ 4971.5300p 0
+ 4973.5300p 0.1
+ 4975.5300p 0
+ 4977.5300p 0.1
+ 4979.5300p 0
+ 4981.5300p 0.1
+ 4983.5300p 0
+ 4985.5300p 0.1
+ 4987.5300p 0
+ 4989.5300p 0.1
+ 4991.5300p 0
+ 4993.5300p 0.1
+ 4995.5300p 0
+ 4997.5300p 0.1
+ 4999.5300p 0
+ 5001.5300p 0.1
+ 5003.5300p 0
+ 5005.5300p 0.1
+ 5007.5300p 0
+ 5009.5300p 0.1
+ 5011.5300p 0
+ 5013.5300p 0.1
+ 5015.5300p 0
+ 5017.5300p 0.1
+ 5019.5300p 0
+ 5021.5300p 0.1
+ 5023.5300p 0
+ 5025.5300p 0.1
+ 5027.5300p 0
+ 5029.5300p 0.1
+ 5031.5300p 0
+ 5033.5300p 0.1
+ 5035.5300p 0
+ 5037.5300p 0.1
+ 5039.5300p 0
+ 8954.3500p 0.1
+ 8956.3500p 0
+ 8958.3500p 0.1
+ 8960.3500p 0
+ 8962.3500p 0.1
+ 8964.3500p 0
+ 8966.3500p 0.1
+ 8968.3500p 0
+ 8970.3500p 0.1
+ 8972.3500p 0
+ 8974.3500p 0.1
+ 8976.3500p 0
+ 8978.3500p 0.1
+ 8980.3500p 0
+ 8982.3500p 0.1
+ 8984.3500p 0
+ 8986.3500p 0.1
+ 8988.3500p 0
+ 8990.3500p 0.1
+ 8992.3500p 0
+ 8994.3500p 0.1
+ 8996.3500p 0
+ 8998.3500p 0.1
+ 9000.3500p 0
+ 9002.3500p 0.1
+ 9004.3500p 0
+ 9006.3500p 0.1
+ 9008.3500p 0
+ 9010.3500p 0.1
+ 9012.3500p 0
+ 9014.3500p 0.1
+ 9016.3500p 0
+ 9018.3500p 0.1
+ 9020.3500p 0
+ 9022.3500p 0.1
+ 9024.3500p 0
+ 9026.3500p 0.1
+ 9028.3500p 0
+ 9030.3500p 0.1
+ 9032.3500p 0
+ 9034.3500p 0.1
+ 9036.3500p 0
+ 9038.3500p 0.1
+ 9040.3500p 0
+ 12948.7800p 0.1
+ 12950.7800p 0
+ 12952.7800p 0.1
+ 12954.7800p 0
+ 12956.7800p 0.1
+ 12958.7800p 0
+ 12960.7800p 0.1
+ 12962.7800p 0
+ 12964.7800p 0.1
+ 12966.7800p 0
+ 12968.7800p 0.1
+ 12970.7800p 0
+ 12972.7800p 0.1
+ 12974.7800p 0
+ 12976.7800p 0.1
+ 12978.7800p 0
+ 12980.7800p 0.1
+ 12982.7800p 0
+ 12984.7800p 0.1
+ 12986.7800p 0
+ 12988.7800p 0.1
+ 12990.7800p 0
+ 12992.7800p 0.1
+ 12994.7800p 0
+ 12996.7800p 0.1
+ 12998.7800p 0
+ 13000.7800p 0.1
+ 13002.7800p 0
+ 13004.7800p 0.1
+ 13006.7800p 0
+ 13008.7800p 0.1
+ 13010.7800p 0
+ 13012.7800p 0.1
+ 13014.7800p 0
+ 13016.7800p 0.1
+ 13018.7800p 0
+ 13020.7800p 0.1
+ 13022.7800p 0
+ 13024.7800p 0.1
+ 13026.7800p 0
+ 13028.7800p 0.1
+ 13030.7800p 0
+ 13032.7800p 0.1
+ 13034.7800p 0
+ 13036.7800p 0.1
+ 13038.7800p 0
+ 13040.7800p 0.1
+ 16958.7500p 0
+ 16960.7500p 0.1
+ 16962.7500p 0
+ 16964.7500p 0.1
+ 16966.7500p 0
+ 16968.7500p 0.1
+ 16970.7500p 0
+ 16972.7500p 0.1
+ 16974.7500p 0
+ 16976.7500p 0.1
+ 16978.7500p 0
+ 16980.7500p 0.1
+ 16982.7500p 0
+ 16984.7500p 0.1
+ 16986.7500p 0
+ 16988.7500p 0.1
+ 16990.7500p 0
+ 16992.7500p 0.1
+ 16994.7500p 0
+ 16996.7500p 0.1
+ 16998.7500p 0
+ 17000.7500p 0.1
+ 17002.7500p 0
+ 17004.7500p 0.1
+ 17006.7500p 0
+ 17008.7500p 0.1
+ 17010.7500p 0
+ 17012.7500p 0.1
+ 17014.7500p 0
+ 17016.7500p 0.1
+ 17018.7500p 0
+ 17020.7500p 0.1
+ 17022.7500p 0
+ 17024.7500p 0.1
+ 17026.7500p 0
+ 17028.7500p 0.1
+ 17030.7500p 0
+ 17032.7500p 0.1
+ 17034.7500p 0
+ 17036.7500p 0.1
+ 17038.7500p 0
+ 17040.7500p 0.1
+ 20949.8500p 0
+ 20951.8500p 0.1
+ 20953.8500p 0
+ 20955.8500p 0.1
+ 20957.8500p 0
+ 20959.8500p 0.1
+ 20961.8500p 0
+ 20963.8500p 0.1
+ 20965.8500p 0
+ 20967.8500p 0.1
+ 20969.8500p 0
+ 20971.8500p 0.1
+ 20973.8500p 0
+ 20975.8500p 0.1
+ 20977.8500p 0
+ 20979.8500p 0.1
+ 20981.8500p 0
+ 20983.8500p 0.1
+ 20985.8500p 0
+ 20987.8500p 0.1
+ 20989.8500p 0
+ 20991.8500p 0.1
+ 20993.8500p 0
+ 20995.8500p 0.1
+ 20997.8500p 0
+ 20999.8500p 0.1
+ 21001.8500p 0
+ 21003.8500p 0.1
+ 21005.8500p 0
+ 21007.8500p 0.1
+ 21009.8500p 0
+ 21011.8500p 0.1
+ 21013.8500p 0
+ 21015.8500p 0.1
+ 21017.8500p 0
+ 21019.8500p 0.1
+ 21021.8500p 0
+ 21023.8500p 0.1
+ 21025.8500p 0
+ 21027.8500p 0.1
+ 21029.8500p 0
+ 21031.8500p 0.1
+ 21033.8500p 0
+ 21035.8500p 0.1
+ 21037.8500p 0
+ 21039.8500p 0.1
+ 24958.7500p 0
+ 24960.7500p 0.1
+ 24962.7500p 0
+ 24964.7500p 0.1
+ 24966.7500p 0
+ 24968.7500p 0.1
+ 24970.7500p 0
+ 24972.7500p 0.1
+ 24974.7500p 0
+ 24976.7500p 0.1
+ 24978.7500p 0
+ 24980.7500p 0.1
+ 24982.7500p 0
+ 24984.7500p 0.1
+ 24986.7500p 0
+ 24988.7500p 0.1
+ 24990.7500p 0
+ 24992.7500p 0.1
+ 24994.7500p 0
+ 24996.7500p 0.1
+ 24998.7500p 0
+ 25000.7500p 0.1
+ 25002.7500p 0
+ 25004.7500p 0.1
+ 25006.7500p 0
+ 25008.7500p 0.1
+ 25010.7500p 0
+ 25012.7500p 0.1
+ 25014.7500p 0
+ 25016.7500p 0.1
+ 25018.7500p 0
+ 25020.7500p 0.1
+ 25022.7500p 0
+ 25024.7500p 0.1
+ 25026.7500p 0
+ 25028.7500p 0.1
+ 25030.7500p 0
+ 25032.7500p 0.1
+ 25034.7500p 0
+ 25036.7500p 0.1
+ 25038.7500p 0
+ 25040.7500p 0.1
+ 25042.7500p 0
+ 25044.7500p 0.1
+ 28952.7200p 0
+ 28954.7200p 0.1
+ 28956.7200p 0
+ 28958.7200p 0.1
+ 28960.7200p 0
+ 28962.7200p 0.1
+ 28964.7200p 0
+ 28966.7200p 0.1
+ 28968.7200p 0
+ 28970.7200p 0.1
+ 28972.7200p 0
+ 28974.7200p 0.1
+ 28976.7200p 0
+ 28978.7200p 0.1
+ 28980.7200p 0
+ 28982.7200p 0.1
+ 28984.7200p 0
+ 28986.7200p 0.1
+ 28988.7200p 0
+ 28990.7200p 0.1
+ 28992.7200p 0
+ 28994.7200p 0.1
+ 28996.7200p 0
+ 28998.7200p 0.1
+ 29000.7200p 0
+ 29002.7200p 0.1
+ 29004.7200p 0
+ 29006.7200p 0.1
+ 29008.7200p 0
+ 29010.7200p 0.1
+ 29012.7200p 0
+ 29014.7200p 0.1
+ 29016.7200p 0
+ 29018.7200p 0.1
+ 29020.7200p 0
+ 29022.7200p 0.1
+ 29024.7200p 0
+ 29026.7200p 0.1
+ 29028.7200p 0
+ 29030.7200p 0.1
+ 29032.7200p 0
+ 29034.7200p 0.1
+ 29036.7200p 0
+ 29038.7200p 0.1
+ 29040.7200p 0
+ 32954.3300p 0.1
+ 32956.3300p 0
+ 32958.3300p 0.1
+ 32960.3300p 0
+ 32962.3300p 0.1
+ 32964.3300p 0
+ 32966.3300p 0.1
+ 32968.3300p 0
+ 32970.3300p 0.1
+ 32972.3300p 0
+ 32974.3300p 0.1
+ 32976.3300p 0
+ 32978.3300p 0.1
+ 32980.3300p 0
+ 32982.3300p 0.1
+ 32984.3300p 0
+ 32986.3300p 0.1
+ 32988.3300p 0
+ 32990.3300p 0.1
+ 32992.3300p 0
+ 32994.3300p 0.1
+ 32996.3300p 0
+ 32998.3300p 0.1
+ 33000.3300p 0
+ 33002.3300p 0.1
+ 33004.3300p 0
+ 33006.3300p 0.1
+ 33008.3300p 0
+ 33010.3300p 0.1
+ 33012.3300p 0
+ 33014.3300p 0.1
+ 33016.3300p 0
+ 33018.3300p 0.1
+ 33020.3300p 0
+ 33022.3300p 0.1
+ 33024.3300p 0
+ 33026.3300p 0.1
+ 33028.3300p 0
+ 33030.3300p 0.1
+ 33032.3300p 0
+ 33034.3300p 0.1
+ 33036.3300p 0
+ 33038.3300p 0.1
+ 33040.3300p 0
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
+ 41042.7500p 0.1
+ 41044.7500p 0
+ 41046.7500p 0.1
+ 41048.7500p 0
+ 44950.7300p 0.1
+ 44952.7300p 0
+ 44954.7300p 0.1
+ 44956.7300p 0
+ 44958.7300p 0.1
+ 44960.7300p 0
+ 44962.7300p 0.1
+ 44964.7300p 0
+ 44966.7300p 0.1
+ 44968.7300p 0
+ 44970.7300p 0.1
+ 44972.7300p 0
+ 44974.7300p 0.1
+ 44976.7300p 0
+ 44978.7300p 0.1
+ 44980.7300p 0
+ 44982.7300p 0.1
+ 44984.7300p 0
+ 44986.7300p 0.1
+ 44988.7300p 0
+ 44990.7300p 0.1
+ 44992.7300p 0
+ 44994.7300p 0.1
+ 44996.7300p 0
+ 44998.7300p 0.1
+ 45000.7300p 0
+ 45002.7300p 0.1
+ 45004.7300p 0
+ 45006.7300p 0.1
+ 45008.7300p 0
+ 45010.7300p 0.1
+ 45012.7300p 0
+ 45014.7300p 0.1
+ 45016.7300p 0
+ 45018.7300p 0.1
+ 45020.7300p 0
+ 45022.7300p 0.1
+ 45024.7300p 0
+ 45026.7300p 0.1
+ 45028.7300p 0
+ 45030.7300p 0.1
+ 45032.7300p 0
+ 45034.7300p 0.1
+ 45036.7300p 0
+ 45038.7300p 0.1
+ 45040.7300p 0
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
+ 49042.7500p 0.1
+ 49044.7500p 0
+ 49046.7500p 0.1
+ 49048.7500p 0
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
+ 57042.7500p 0.1
+ 57044.7500p 0
+ 57046.7500p 0.1
+ 60958.7500p 0
+ 60960.7500p 0.1
+ 60962.7500p 0
+ 60964.7500p 0.1
+ 60966.7500p 0
+ 60968.7500p 0.1
+ 60970.7500p 0
+ 60972.7500p 0.1
+ 60974.7500p 0
+ 60976.7500p 0.1
+ 60978.7500p 0
+ 60980.7500p 0.1
+ 60982.7500p 0
+ 60984.7500p 0.1
+ 60986.7500p 0
+ 60988.7500p 0.1
+ 60990.7500p 0
+ 60992.7500p 0.1
+ 60994.7500p 0
+ 60996.7500p 0.1
+ 60998.7500p 0
+ 61000.7500p 0.1
+ 61002.7500p 0
+ 61004.7500p 0.1
+ 61006.7500p 0
+ 61008.7500p 0.1
+ 61010.7500p 0
+ 61012.7500p 0.1
+ 61014.7500p 0
+ 61016.7500p 0.1
+ 61018.7500p 0
+ 61020.7500p 0.1
+ 61022.7500p 0
+ 61024.7500p 0.1
+ 61026.7500p 0
+ 61028.7500p 0.1
+ 61030.7500p 0
+ 61032.7500p 0.1
+ 61034.7500p 0
+ 61036.7500p 0.1
+ 61038.7500p 0
+ 61040.7500p 0.1
+ 61042.7500p 0
+ 61044.7500p 0.1
+ 61046.7500p 0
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
+ 65042.7500p 0.1
+ 65044.7500p 0
+ 65046.7500p 0.1
+ 65048.7500p 0
+ 68954.1200p 0.1
+ 68956.1200p 0
+ 68958.1200p 0.1
+ 68960.1200p 0
+ 68962.1200p 0.1
+ 68964.1200p 0
+ 68966.1200p 0.1
+ 68968.1200p 0
+ 68970.1200p 0.1
+ 68972.1200p 0
+ 68974.1200p 0.1
+ 68976.1200p 0
+ 68978.1200p 0.1
+ 68980.1200p 0
+ 68982.1200p 0.1
+ 68984.1200p 0
+ 68986.1200p 0.1
+ 68988.1200p 0
+ 68990.1200p 0.1
+ 68992.1200p 0
+ 68994.1200p 0.1
+ 68996.1200p 0
+ 68998.1200p 0.1
+ 69000.1200p 0
+ 69002.1200p 0.1
+ 69004.1200p 0
+ 69006.1200p 0.1
+ 69008.1200p 0
+ 69010.1200p 0.1
+ 69012.1200p 0
+ 69014.1200p 0.1
+ 69016.1200p 0
+ 69018.1200p 0.1
+ 69020.1200p 0
+ 69022.1200p 0.1
+ 69024.1200p 0
+ 69026.1200p 0.1
+ 69028.1200p 0
+ 69030.1200p 0.1
+ 69032.1200p 0
+ 69034.1200p 0.1
+ 69036.1200p 0
+ 69038.1200p 0.1
+ 69040.1200p 0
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
+ 73042.7500p 0.1
+ 73044.7500p 0
+ 76954.8700p 0.1
+ 76956.8700p 0
+ 76958.8700p 0.1
+ 76960.8700p 0
+ 76962.8700p 0.1
+ 76964.8700p 0
+ 76966.8700p 0.1
+ 76968.8700p 0
+ 76970.8700p 0.1
+ 76972.8700p 0
+ 76974.8700p 0.1
+ 76976.8700p 0
+ 76978.8700p 0.1
+ 76980.8700p 0
+ 76982.8700p 0.1
+ 76984.8700p 0
+ 76986.8700p 0.1
+ 76988.8700p 0
+ 76990.8700p 0.1
+ 76992.8700p 0
+ 76994.8700p 0.1
+ 76996.8700p 0
+ 76998.8700p 0.1
+ 77000.8700p 0
+ 77002.8700p 0.1
+ 77004.8700p 0
+ 77006.8700p 0.1
+ 77008.8700p 0
+ 77010.8700p 0.1
+ 77012.8700p 0
+ 77014.8700p 0.1
+ 77016.8700p 0
+ 77018.8700p 0.1
+ 77020.8700p 0
+ 77022.8700p 0.1
+ 77024.8700p 0
+ 77026.8700p 0.1
+ 77028.8700p 0
+ 77030.8700p 0.1
+ 77032.8700p 0
+ 77034.8700p 0.1
+ 77036.8700p 0
+ 77038.8700p 0.1
+ 77040.8700p 0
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
+ 81042.7500p 0.1
+ 81044.7500p 0
+ 81046.7500p 0.1
+ 81048.7500p 0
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
+ 85042.7500p 0.1
+ 85044.7500p 0
+ 85046.7500p 0.1
+ 85048.7500p 0
+ 85050.7500p 0.1
+ 88952.9200p 0
+ 88954.9200p 0.1
+ 88956.9200p 0
+ 88958.9200p 0.1
+ 88960.9200p 0
+ 88962.9200p 0.1
+ 88964.9200p 0
+ 88966.9200p 0.1
+ 88968.9200p 0
+ 88970.9200p 0.1
+ 88972.9200p 0
+ 88974.9200p 0.1
+ 88976.9200p 0
+ 88978.9200p 0.1
+ 88980.9200p 0
+ 88982.9200p 0.1
+ 88984.9200p 0
+ 88986.9200p 0.1
+ 88988.9200p 0
+ 88990.9200p 0.1
+ 88992.9200p 0
+ 88994.9200p 0.1
+ 88996.9200p 0
+ 88998.9200p 0.1
+ 89000.9200p 0
+ 89002.9200p 0.1
+ 89004.9200p 0
+ 89006.9200p 0.1
+ 89008.9200p 0
+ 89010.9200p 0.1
+ 89012.9200p 0
+ 89014.9200p 0.1
+ 89016.9200p 0
+ 89018.9200p 0.1
+ 89020.9200p 0
+ 89022.9200p 0.1
+ 89024.9200p 0
+ 89026.9200p 0.1
+ 89028.9200p 0
+ 89030.9200p 0.1
+ 89032.9200p 0
+ 89034.9200p 0.1
+ 89036.9200p 0
+ 89038.9200p 0.1
+ 89040.9200p 0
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
+ 93042.7500p 0.1
+ 93044.7500p 0
+ 93046.7500p 0.1
+ 93048.7500p 0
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
+ 97042.7500p 0.1
+ 97044.7500p 0
+ 97046.7500p 0.1
+ 97048.7500p 0
+ )
rbrk brk 0 1k
