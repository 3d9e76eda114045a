* Bench sources for ta_transfer, written by benches/gen_stimulus.tcl (do not edit):
*   tclsh benches/gen_stimulus.tcl ta_transfer -rst 3.05:250 -trail 0 -15:1:15
* 32 cycles, stop at 129000.0000p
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
+ )
vrst rst_src 0 pwl(
+ 0 {vdd}
+ 468.7500p {vdd}
+ 531.2500p 0
+ 4018.7500p 0
+ 4081.2500p {vdd}
+ 4268.7500p {vdd}
+ 4331.2500p 0
+ 8018.7500p 0
+ 8081.2500p {vdd}
+ 8268.7500p {vdd}
+ 8331.2500p 0
+ 12018.7500p 0
+ 12081.2500p {vdd}
+ 12268.7500p {vdd}
+ 12331.2500p 0
+ 16018.7500p 0
+ 16081.2500p {vdd}
+ 16268.7500p {vdd}
+ 16331.2500p 0
+ 20018.7500p 0
+ 20081.2500p {vdd}
+ 20268.7500p {vdd}
+ 20331.2500p 0
+ 24018.7500p 0
+ 24081.2500p {vdd}
+ 24268.7500p {vdd}
+ 24331.2500p 0
+ 28018.7500p 0
+ 28081.2500p {vdd}
+ 28268.7500p {vdd}
+ 28331.2500p 0
+ 32018.7500p 0
+ 32081.2500p {vdd}
+ 32268.7500p {vdd}
+ 32331.2500p 0
+ 36018.7500p 0
+ 36081.2500p {vdd}
+ 36268.7500p {vdd}
+ 36331.2500p 0
+ 40018.7500p 0
+ 40081.2500p {vdd}
+ 40268.7500p {vdd}
+ 40331.2500p 0
+ 44018.7500p 0
+ 44081.2500p {vdd}
+ 44268.7500p {vdd}
+ 44331.2500p 0
+ 48018.7500p 0
+ 48081.2500p {vdd}
+ 48268.7500p {vdd}
+ 48331.2500p 0
+ 52018.7500p 0
+ 52081.2500p {vdd}
+ 52268.7500p {vdd}
+ 52331.2500p 0
+ 56018.7500p 0
+ 56081.2500p {vdd}
+ 56268.7500p {vdd}
+ 56331.2500p 0
+ 60018.7500p 0
+ 60081.2500p {vdd}
+ 60268.7500p {vdd}
+ 60331.2500p 0
+ 64018.7500p 0
+ 64081.2500p {vdd}
+ 64268.7500p {vdd}
+ 64331.2500p 0
+ 68018.7500p 0
+ 68081.2500p {vdd}
+ 68268.7500p {vdd}
+ 68331.2500p 0
+ 72018.7500p 0
+ 72081.2500p {vdd}
+ 72268.7500p {vdd}
+ 72331.2500p 0
+ 76018.7500p 0
+ 76081.2500p {vdd}
+ 76268.7500p {vdd}
+ 76331.2500p 0
+ 80018.7500p 0
+ 80081.2500p {vdd}
+ 80268.7500p {vdd}
+ 80331.2500p 0
+ 84018.7500p 0
+ 84081.2500p {vdd}
+ 84268.7500p {vdd}
+ 84331.2500p 0
+ 88018.7500p 0
+ 88081.2500p {vdd}
+ 88268.7500p {vdd}
+ 88331.2500p 0
+ 92018.7500p 0
+ 92081.2500p {vdd}
+ 92268.7500p {vdd}
+ 92331.2500p 0
+ 96018.7500p 0
+ 96081.2500p {vdd}
+ 96268.7500p {vdd}
+ 96331.2500p 0
+ 100018.7500p 0
+ 100081.2500p {vdd}
+ 100268.7500p {vdd}
+ 100331.2500p 0
+ 104018.7500p 0
+ 104081.2500p {vdd}
+ 104268.7500p {vdd}
+ 104331.2500p 0
+ 108018.7500p 0
+ 108081.2500p {vdd}
+ 108268.7500p {vdd}
+ 108331.2500p 0
+ 112018.7500p 0
+ 112081.2500p {vdd}
+ 112268.7500p {vdd}
+ 112331.2500p 0
+ 116018.7500p 0
+ 116081.2500p {vdd}
+ 116268.7500p {vdd}
+ 116331.2500p 0
+ 120018.7500p 0
+ 120081.2500p {vdd}
+ 120268.7500p {vdd}
+ 120331.2500p 0
+ 124018.7500p 0
+ 124081.2500p {vdd}
+ 124268.7500p {vdd}
+ 124331.2500p 0
+ 128018.7500p 0
+ 128081.2500p {vdd}
+ 128268.7500p {vdd}
+ 128331.2500p 0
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
+ 4943.7500p 0.1
+ 4945.7500p 0
+ 4947.7500p 0.1
+ 4949.7500p 0
+ 4951.7500p 0.1
+ 4953.7500p 0
+ 4955.7500p 0.1
+ 4957.7500p 0
+ 4959.7500p 0.1
+ 4961.7500p 0
+ 4963.7500p 0.1
+ 4965.7500p 0
+ 4967.7500p 0.1
+ 4969.7500p 0
+ 4971.7500p 0.1
+ 4973.7500p 0
+ 4975.7500p 0.1
+ 4977.7500p 0
+ 4979.7500p 0.1
+ 4981.7500p 0
+ 4983.7500p 0.1
+ 4985.7500p 0
+ 4987.7500p 0.1
+ 4989.7500p 0
+ 4991.7500p 0.1
+ 4993.7500p 0
+ 4995.7500p 0.1
+ 4997.7500p 0
+ 4999.7500p 0.1
+ 5001.7500p 0
+ 5003.7500p 0.1
+ 5005.7500p 0
+ 5007.7500p 0.1
+ 5009.7500p 0
+ 5011.7500p 0.1
+ 5013.7500p 0
+ 5015.7500p 0.1
+ 5017.7500p 0
+ 5019.7500p 0.1
+ 5021.7500p 0
+ 5023.7500p 0.1
+ 5025.7500p 0
+ 5027.7500p 0.1
+ 5029.7500p 0
+ 5031.7500p 0.1
+ 5033.7500p 0
+ 5035.7500p 0.1
+ 5037.7500p 0
+ 5039.7500p 0.1
+ 8944.7500p 0
+ 8946.7500p 0.1
+ 8948.7500p 0
+ 8950.7500p 0.1
+ 8952.7500p 0
+ 8954.7500p 0.1
+ 8956.7500p 0
+ 8958.7500p 0.1
+ 8960.7500p 0
+ 8962.7500p 0.1
+ 8964.7500p 0
+ 8966.7500p 0.1
+ 8968.7500p 0
+ 8970.7500p 0.1
+ 8972.7500p 0
+ 8974.7500p 0.1
+ 8976.7500p 0
+ 8978.7500p 0.1
+ 8980.7500p 0
+ 8982.7500p 0.1
+ 8984.7500p 0
+ 8986.7500p 0.1
+ 8988.7500p 0
+ 8990.7500p 0.1
+ 8992.7500p 0
+ 8994.7500p 0.1
+ 8996.7500p 0
+ 8998.7500p 0.1
+ 9000.7500p 0
+ 9002.7500p 0.1
+ 9004.7500p 0
+ 9006.7500p 0.1
+ 9008.7500p 0
+ 9010.7500p 0.1
+ 9012.7500p 0
+ 9014.7500p 0.1
+ 9016.7500p 0
+ 9018.7500p 0.1
+ 9020.7500p 0
+ 9022.7500p 0.1
+ 9024.7500p 0
+ 9026.7500p 0.1
+ 9028.7500p 0
+ 9030.7500p 0.1
+ 9032.7500p 0
+ 9034.7500p 0.1
+ 9036.7500p 0
+ 9038.7500p 0.1
+ 9040.7500p 0
+ 12945.7500p 0.1
+ 12947.7500p 0
+ 12949.7500p 0.1
+ 12951.7500p 0
+ 12953.7500p 0.1
+ 12955.7500p 0
+ 12957.7500p 0.1
+ 12959.7500p 0
+ 12961.7500p 0.1
+ 12963.7500p 0
+ 12965.7500p 0.1
+ 12967.7500p 0
+ 12969.7500p 0.1
+ 12971.7500p 0
+ 12973.7500p 0.1
+ 12975.7500p 0
+ 12977.7500p 0.1
+ 12979.7500p 0
+ 12981.7500p 0.1
+ 12983.7500p 0
+ 12985.7500p 0.1
+ 12987.7500p 0
+ 12989.7500p 0.1
+ 12991.7500p 0
+ 12993.7500p 0.1
+ 12995.7500p 0
+ 12997.7500p 0.1
+ 12999.7500p 0
+ 13001.7500p 0.1
+ 13003.7500p 0
+ 13005.7500p 0.1
+ 13007.7500p 0
+ 13009.7500p 0.1
+ 13011.7500p 0
+ 13013.7500p 0.1
+ 13015.7500p 0
+ 13017.7500p 0.1
+ 13019.7500p 0
+ 13021.7500p 0.1
+ 13023.7500p 0
+ 13025.7500p 0.1
+ 13027.7500p 0
+ 13029.7500p 0.1
+ 13031.7500p 0
+ 13033.7500p 0.1
+ 13035.7500p 0
+ 13037.7500p 0.1
+ 13039.7500p 0
+ 16946.7500p 0.1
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
+ 20947.7500p 0.1
+ 20949.7500p 0
+ 20951.7500p 0.1
+ 20953.7500p 0
+ 20955.7500p 0.1
+ 20957.7500p 0
+ 20959.7500p 0.1
+ 20961.7500p 0
+ 20963.7500p 0.1
+ 20965.7500p 0
+ 20967.7500p 0.1
+ 20969.7500p 0
+ 20971.7500p 0.1
+ 20973.7500p 0
+ 20975.7500p 0.1
+ 20977.7500p 0
+ 20979.7500p 0.1
+ 20981.7500p 0
+ 20983.7500p 0.1
+ 20985.7500p 0
+ 20987.7500p 0.1
+ 20989.7500p 0
+ 20991.7500p 0.1
+ 20993.7500p 0
+ 20995.7500p 0.1
+ 20997.7500p 0
+ 20999.7500p 0.1
+ 21001.7500p 0
+ 21003.7500p 0.1
+ 21005.7500p 0
+ 21007.7500p 0.1
+ 21009.7500p 0
+ 21011.7500p 0.1
+ 21013.7500p 0
+ 21015.7500p 0.1
+ 21017.7500p 0
+ 21019.7500p 0.1
+ 21021.7500p 0
+ 21023.7500p 0.1
+ 21025.7500p 0
+ 21027.7500p 0.1
+ 21029.7500p 0
+ 21031.7500p 0.1
+ 21033.7500p 0
+ 21035.7500p 0.1
+ 21037.7500p 0
+ 21039.7500p 0.1
+ 24948.7500p 0
+ 24950.7500p 0.1
+ 24952.7500p 0
+ 24954.7500p 0.1
+ 24956.7500p 0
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
+ 28949.7500p 0.1
+ 28951.7500p 0
+ 28953.7500p 0.1
+ 28955.7500p 0
+ 28957.7500p 0.1
+ 28959.7500p 0
+ 28961.7500p 0.1
+ 28963.7500p 0
+ 28965.7500p 0.1
+ 28967.7500p 0
+ 28969.7500p 0.1
+ 28971.7500p 0
+ 28973.7500p 0.1
+ 28975.7500p 0
+ 28977.7500p 0.1
+ 28979.7500p 0
+ 28981.7500p 0.1
+ 28983.7500p 0
+ 28985.7500p 0.1
+ 28987.7500p 0
+ 28989.7500p 0.1
+ 28991.7500p 0
+ 28993.7500p 0.1
+ 28995.7500p 0
+ 28997.7500p 0.1
+ 28999.7500p 0
+ 29001.7500p 0.1
+ 29003.7500p 0
+ 29005.7500p 0.1
+ 29007.7500p 0
+ 29009.7500p 0.1
+ 29011.7500p 0
+ 29013.7500p 0.1
+ 29015.7500p 0
+ 29017.7500p 0.1
+ 29019.7500p 0
+ 29021.7500p 0.1
+ 29023.7500p 0
+ 29025.7500p 0.1
+ 29027.7500p 0
+ 29029.7500p 0.1
+ 29031.7500p 0
+ 29033.7500p 0.1
+ 29035.7500p 0
+ 29037.7500p 0.1
+ 29039.7500p 0
+ 32950.7500p 0.1
+ 32952.7500p 0
+ 32954.7500p 0.1
+ 32956.7500p 0
+ 32958.7500p 0.1
+ 32960.7500p 0
+ 32962.7500p 0.1
+ 32964.7500p 0
+ 32966.7500p 0.1
+ 32968.7500p 0
+ 32970.7500p 0.1
+ 32972.7500p 0
+ 32974.7500p 0.1
+ 32976.7500p 0
+ 32978.7500p 0.1
+ 32980.7500p 0
+ 32982.7500p 0.1
+ 32984.7500p 0
+ 32986.7500p 0.1
+ 32988.7500p 0
+ 32990.7500p 0.1
+ 32992.7500p 0
+ 32994.7500p 0.1
+ 32996.7500p 0
+ 32998.7500p 0.1
+ 33000.7500p 0
+ 33002.7500p 0.1
+ 33004.7500p 0
+ 33006.7500p 0.1
+ 33008.7500p 0
+ 33010.7500p 0.1
+ 33012.7500p 0
+ 33014.7500p 0.1
+ 33016.7500p 0
+ 33018.7500p 0.1
+ 33020.7500p 0
+ 33022.7500p 0.1
+ 33024.7500p 0
+ 33026.7500p 0.1
+ 33028.7500p 0
+ 33030.7500p 0.1
+ 33032.7500p 0
+ 33034.7500p 0.1
+ 33036.7500p 0
+ 33038.7500p 0.1
+ 33040.7500p 0
+ 36951.7500p 0.1
+ 36953.7500p 0
+ 36955.7500p 0.1
+ 36957.7500p 0
+ 36959.7500p 0.1
+ 36961.7500p 0
+ 36963.7500p 0.1
+ 36965.7500p 0
+ 36967.7500p 0.1
+ 36969.7500p 0
+ 36971.7500p 0.1
+ 36973.7500p 0
+ 36975.7500p 0.1
+ 36977.7500p 0
+ 36979.7500p 0.1
+ 36981.7500p 0
+ 36983.7500p 0.1
+ 36985.7500p 0
+ 36987.7500p 0.1
+ 36989.7500p 0
+ 36991.7500p 0.1
+ 36993.7500p 0
+ 36995.7500p 0.1
+ 36997.7500p 0
+ 36999.7500p 0.1
+ 37001.7500p 0
+ 37003.7500p 0.1
+ 37005.7500p 0
+ 37007.7500p 0.1
+ 37009.7500p 0
+ 37011.7500p 0.1
+ 37013.7500p 0
+ 37015.7500p 0.1
+ 37017.7500p 0
+ 37019.7500p 0.1
+ 37021.7500p 0
+ 37023.7500p 0.1
+ 37025.7500p 0
+ 37027.7500p 0.1
+ 37029.7500p 0
+ 37031.7500p 0.1
+ 37033.7500p 0
+ 37035.7500p 0.1
+ 37037.7500p 0
+ 37039.7500p 0.1
+ 40952.7500p 0
+ 40954.7500p 0.1
+ 40956.7500p 0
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
+ 44953.7500p 0.1
+ 44955.7500p 0
+ 44957.7500p 0.1
+ 44959.7500p 0
+ 44961.7500p 0.1
+ 44963.7500p 0
+ 44965.7500p 0.1
+ 44967.7500p 0
+ 44969.7500p 0.1
+ 44971.7500p 0
+ 44973.7500p 0.1
+ 44975.7500p 0
+ 44977.7500p 0.1
+ 44979.7500p 0
+ 44981.7500p 0.1
+ 44983.7500p 0
+ 44985.7500p 0.1
+ 44987.7500p 0
+ 44989.7500p 0.1
+ 44991.7500p 0
+ 44993.7500p 0.1
+ 44995.7500p 0
+ 44997.7500p 0.1
+ 44999.7500p 0
+ 45001.7500p 0.1
+ 45003.7500p 0
+ 45005.7500p 0.1
+ 45007.7500p 0
+ 45009.7500p 0.1
+ 45011.7500p 0
+ 45013.7500p 0.1
+ 45015.7500p 0
+ 45017.7500p 0.1
+ 45019.7500p 0
+ 45021.7500p 0.1
+ 45023.7500p 0
+ 45025.7500p 0.1
+ 45027.7500p 0
+ 45029.7500p 0.1
+ 45031.7500p 0
+ 45033.7500p 0.1
+ 45035.7500p 0
+ 45037.7500p 0.1
+ 45039.7500p 0
+ 48954.7500p 0.1
+ 48956.7500p 0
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
+ 52955.7500p 0.1
+ 52957.7500p 0
+ 52959.7500p 0.1
+ 52961.7500p 0
+ 52963.7500p 0.1
+ 52965.7500p 0
+ 52967.7500p 0.1
+ 52969.7500p 0
+ 52971.7500p 0.1
+ 52973.7500p 0
+ 52975.7500p 0.1
+ 52977.7500p 0
+ 52979.7500p 0.1
+ 52981.7500p 0
+ 52983.7500p 0.1
+ 52985.7500p 0
+ 52987.7500p 0.1
+ 52989.7500p 0
+ 52991.7500p 0.1
+ 52993.7500p 0
+ 52995.7500p 0.1
+ 52997.7500p 0
+ 52999.7500p 0.1
+ 53001.7500p 0
+ 53003.7500p 0.1
+ 53005.7500p 0
+ 53007.7500p 0.1
+ 53009.7500p 0
+ 53011.7500p 0.1
+ 53013.7500p 0
+ 53015.7500p 0.1
+ 53017.7500p 0
+ 53019.7500p 0.1
+ 53021.7500p 0
+ 53023.7500p 0.1
+ 53025.7500p 0
+ 53027.7500p 0.1
+ 53029.7500p 0
+ 53031.7500p 0.1
+ 53033.7500p 0
+ 53035.7500p 0.1
+ 53037.7500p 0
+ 53039.7500p 0.1
+ 56956.7500p 0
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
+ 60957.7500p 0.1
+ 60959.7500p 0
+ 60961.7500p 0.1
+ 60963.7500p 0
+ 60965.7500p 0.1
+ 60967.7500p 0
+ 60969.7500p 0.1
+ 60971.7500p 0
+ 60973.7500p 0.1
+ 60975.7500p 0
+ 60977.7500p 0.1
+ 60979.7500p 0
+ 60981.7500p 0.1
+ 60983.7500p 0
+ 60985.7500p 0.1
+ 60987.7500p 0
+ 60989.7500p 0.1
+ 60991.7500p 0
+ 60993.7500p 0.1
+ 60995.7500p 0
+ 60997.7500p 0.1
+ 60999.7500p 0
+ 61001.7500p 0.1
+ 61003.7500p 0
+ 61005.7500p 0.1
+ 61007.7500p 0
+ 61009.7500p 0.1
+ 61011.7500p 0
+ 61013.7500p 0.1
+ 61015.7500p 0
+ 61017.7500p 0.1
+ 61019.7500p 0
+ 61021.7500p 0.1
+ 61023.7500p 0
+ 61025.7500p 0.1
+ 61027.7500p 0
+ 61029.7500p 0.1
+ 61031.7500p 0
+ 61033.7500p 0.1
+ 61035.7500p 0
+ 61037.7500p 0.1
+ 61039.7500p 0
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
+ 73042.7500p 0.1
+ 76958.7500p 0
+ 76960.7500p 0.1
+ 76962.7500p 0
+ 76964.7500p 0.1
+ 76966.7500p 0
+ 76968.7500p 0.1
+ 76970.7500p 0
+ 76972.7500p 0.1
+ 76974.7500p 0
+ 76976.7500p 0.1
+ 76978.7500p 0
+ 76980.7500p 0.1
+ 76982.7500p 0
+ 76984.7500p 0.1
+ 76986.7500p 0
+ 76988.7500p 0.1
+ 76990.7500p 0
+ 76992.7500p 0.1
+ 76994.7500p 0
+ 76996.7500p 0.1
+ 76998.7500p 0
+ 77000.7500p 0.1
+ 77002.7500p 0
+ 77004.7500p 0.1
+ 77006.7500p 0
+ 77008.7500p 0.1
+ 77010.7500p 0
+ 77012.7500p 0.1
+ 77014.7500p 0
+ 77016.7500p 0.1
+ 77018.7500p 0
+ 77020.7500p 0.1
+ 77022.7500p 0
+ 77024.7500p 0.1
+ 77026.7500p 0
+ 77028.7500p 0.1
+ 77030.7500p 0
+ 77032.7500p 0.1
+ 77034.7500p 0
+ 77036.7500p 0.1
+ 77038.7500p 0
+ 77040.7500p 0.1
+ 77042.7500p 0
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
+ 89042.7500p 0.1
+ 89044.7500p 0
+ 89046.7500p 0.1
+ 92958.7500p 0
+ 92960.7500p 0.1
+ 92962.7500p 0
+ 92964.7500p 0.1
+ 92966.7500p 0
+ 92968.7500p 0.1
+ 92970.7500p 0
+ 92972.7500p 0.1
+ 92974.7500p 0
+ 92976.7500p 0.1
+ 92978.7500p 0
+ 92980.7500p 0.1
+ 92982.7500p 0
+ 92984.7500p 0.1
+ 92986.7500p 0
+ 92988.7500p 0.1
+ 92990.7500p 0
+ 92992.7500p 0.1
+ 92994.7500p 0
+ 92996.7500p 0.1
+ 92998.7500p 0
+ 93000.7500p 0.1
+ 93002.7500p 0
+ 93004.7500p 0.1
+ 93006.7500p 0
+ 93008.7500p 0.1
+ 93010.7500p 0
+ 93012.7500p 0.1
+ 93014.7500p 0
+ 93016.7500p 0.1
+ 93018.7500p 0
+ 93020.7500p 0.1
+ 93022.7500p 0
+ 93024.7500p 0.1
+ 93026.7500p 0
+ 93028.7500p 0.1
+ 93030.7500p 0
+ 93032.7500p 0.1
+ 93034.7500p 0
+ 93036.7500p 0.1
+ 93038.7500p 0
+ 93040.7500p 0.1
+ 93042.7500p 0
+ 93044.7500p 0.1
+ 93046.7500p 0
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
+ 101042.7500p 0.1
+ 101044.7500p 0
+ 101046.7500p 0.1
+ 101048.7500p 0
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
+ 105042.7500p 0.1
+ 105044.7500p 0
+ 105046.7500p 0.1
+ 105048.7500p 0
+ 105050.7500p 0.1
+ 108958.7500p 0
+ 108960.7500p 0.1
+ 108962.7500p 0
+ 108964.7500p 0.1
+ 108966.7500p 0
+ 108968.7500p 0.1
+ 108970.7500p 0
+ 108972.7500p 0.1
+ 108974.7500p 0
+ 108976.7500p 0.1
+ 108978.7500p 0
+ 108980.7500p 0.1
+ 108982.7500p 0
+ 108984.7500p 0.1
+ 108986.7500p 0
+ 108988.7500p 0.1
+ 108990.7500p 0
+ 108992.7500p 0.1
+ 108994.7500p 0
+ 108996.7500p 0.1
+ 108998.7500p 0
+ 109000.7500p 0.1
+ 109002.7500p 0
+ 109004.7500p 0.1
+ 109006.7500p 0
+ 109008.7500p 0.1
+ 109010.7500p 0
+ 109012.7500p 0.1
+ 109014.7500p 0
+ 109016.7500p 0.1
+ 109018.7500p 0
+ 109020.7500p 0.1
+ 109022.7500p 0
+ 109024.7500p 0.1
+ 109026.7500p 0
+ 109028.7500p 0.1
+ 109030.7500p 0
+ 109032.7500p 0.1
+ 109034.7500p 0
+ 109036.7500p 0.1
+ 109038.7500p 0
+ 109040.7500p 0.1
+ 109042.7500p 0
+ 109044.7500p 0.1
+ 109046.7500p 0
+ 109048.7500p 0.1
+ 109050.7500p 0
+ 112958.7500p 0.1
+ 112960.7500p 0
+ 112962.7500p 0.1
+ 112964.7500p 0
+ 112966.7500p 0.1
+ 112968.7500p 0
+ 112970.7500p 0.1
+ 112972.7500p 0
+ 112974.7500p 0.1
+ 112976.7500p 0
+ 112978.7500p 0.1
+ 112980.7500p 0
+ 112982.7500p 0.1
+ 112984.7500p 0
+ 112986.7500p 0.1
+ 112988.7500p 0
+ 112990.7500p 0.1
+ 112992.7500p 0
+ 112994.7500p 0.1
+ 112996.7500p 0
+ 112998.7500p 0.1
+ 113000.7500p 0
+ 113002.7500p 0.1
+ 113004.7500p 0
+ 113006.7500p 0.1
+ 113008.7500p 0
+ 113010.7500p 0.1
+ 113012.7500p 0
+ 113014.7500p 0.1
+ 113016.7500p 0
+ 113018.7500p 0.1
+ 113020.7500p 0
+ 113022.7500p 0.1
+ 113024.7500p 0
+ 113026.7500p 0.1
+ 113028.7500p 0
+ 113030.7500p 0.1
+ 113032.7500p 0
+ 113034.7500p 0.1
+ 113036.7500p 0
+ 113038.7500p 0.1
+ 113040.7500p 0
+ 113042.7500p 0.1
+ 113044.7500p 0
+ 113046.7500p 0.1
+ 113048.7500p 0
+ 113050.7500p 0.1
+ 113052.7500p 0
+ 116958.7500p 0.1
+ 116960.7500p 0
+ 116962.7500p 0.1
+ 116964.7500p 0
+ 116966.7500p 0.1
+ 116968.7500p 0
+ 116970.7500p 0.1
+ 116972.7500p 0
+ 116974.7500p 0.1
+ 116976.7500p 0
+ 116978.7500p 0.1
+ 116980.7500p 0
+ 116982.7500p 0.1
+ 116984.7500p 0
+ 116986.7500p 0.1
+ 116988.7500p 0
+ 116990.7500p 0.1
+ 116992.7500p 0
+ 116994.7500p 0.1
+ 116996.7500p 0
+ 116998.7500p 0.1
+ 117000.7500p 0
+ 117002.7500p 0.1
+ 117004.7500p 0
+ 117006.7500p 0.1
+ 117008.7500p 0
+ 117010.7500p 0.1
+ 117012.7500p 0
+ 117014.7500p 0.1
+ 117016.7500p 0
+ 117018.7500p 0.1
+ 117020.7500p 0
+ 117022.7500p 0.1
+ 117024.7500p 0
+ 117026.7500p 0.1
+ 117028.7500p 0
+ 117030.7500p 0.1
+ 117032.7500p 0
+ 117034.7500p 0.1
+ 117036.7500p 0
+ 117038.7500p 0.1
+ 117040.7500p 0
+ 117042.7500p 0.1
+ 117044.7500p 0
+ 117046.7500p 0.1
+ 117048.7500p 0
+ 117050.7500p 0.1
+ 117052.7500p 0
+ 120958.7500p 0.1
+ 120960.7500p 0
+ 120962.7500p 0.1
+ 120964.7500p 0
+ 120966.7500p 0.1
+ 120968.7500p 0
+ 120970.7500p 0.1
+ 120972.7500p 0
+ 120974.7500p 0.1
+ 120976.7500p 0
+ 120978.7500p 0.1
+ 120980.7500p 0
+ 120982.7500p 0.1
+ 120984.7500p 0
+ 120986.7500p 0.1
+ 120988.7500p 0
+ 120990.7500p 0.1
+ 120992.7500p 0
+ 120994.7500p 0.1
+ 120996.7500p 0
+ 120998.7500p 0.1
+ 121000.7500p 0
+ 121002.7500p 0.1
+ 121004.7500p 0
+ 121006.7500p 0.1
+ 121008.7500p 0
+ 121010.7500p 0.1
+ 121012.7500p 0
+ 121014.7500p 0.1
+ 121016.7500p 0
+ 121018.7500p 0.1
+ 121020.7500p 0
+ 121022.7500p 0.1
+ 121024.7500p 0
+ 121026.7500p 0.1
+ 121028.7500p 0
+ 121030.7500p 0.1
+ 121032.7500p 0
+ 121034.7500p 0.1
+ 121036.7500p 0
+ 121038.7500p 0.1
+ 121040.7500p 0
+ 121042.7500p 0.1
+ 121044.7500p 0
+ 121046.7500p 0.1
+ 121048.7500p 0
+ 121050.7500p 0.1
+ 121052.7500p 0
+ 121054.7500p 0.1
+ 124958.7500p 0
+ 124960.7500p 0.1
+ 124962.7500p 0
+ 124964.7500p 0.1
+ 124966.7500p 0
+ 124968.7500p 0.1
+ 124970.7500p 0
+ 124972.7500p 0.1
+ 124974.7500p 0
+ 124976.7500p 0.1
+ 124978.7500p 0
+ 124980.7500p 0.1
+ 124982.7500p 0
+ 124984.7500p 0.1
+ 124986.7500p 0
+ 124988.7500p 0.1
+ 124990.7500p 0
+ 124992.7500p 0.1
+ 124994.7500p 0
+ 124996.7500p 0.1
+ 124998.7500p 0
+ 125000.7500p 0.1
+ 125002.7500p 0
+ 125004.7500p 0.1
+ 125006.7500p 0
+ 125008.7500p 0.1
+ 125010.7500p 0
+ 125012.7500p 0.1
+ 125014.7500p 0
+ 125016.7500p 0.1
+ 125018.7500p 0
+ 125020.7500p 0.1
+ 125022.7500p 0
+ 125024.7500p 0.1
+ 125026.7500p 0
+ 125028.7500p 0.1
+ 125030.7500p 0
+ 125032.7500p 0.1
+ 125034.7500p 0
+ 125036.7500p 0.1
+ 125038.7500p 0
+ 125040.7500p 0.1
+ 125042.7500p 0
+ 125044.7500p 0.1
+ 125046.7500p 0
+ 125048.7500p 0.1
+ 125050.7500p 0
+ 125052.7500p 0.1
+ 125054.7500p 0
+ )
rbrk brk 0 1k
