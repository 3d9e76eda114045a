* Bench sources for tdc_sweep, written by benches/gen_stimulus.tcl (do not edit):
*   tclsh benches/gen_stimulus.tcl tdc_sweep 2.0 -10:0.25:10
* 84 cycles, stop at 337000.0000p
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
+ 136968.7500p 0
+ 137031.2500p {vdd}
+ 138968.7500p {vdd}
+ 139031.2500p 0
+ 140968.7500p 0
+ 141031.2500p {vdd}
+ 142968.7500p {vdd}
+ 143031.2500p 0
+ 144968.7500p 0
+ 145031.2500p {vdd}
+ 146968.7500p {vdd}
+ 147031.2500p 0
+ 148968.7500p 0
+ 149031.2500p {vdd}
+ 150968.7500p {vdd}
+ 151031.2500p 0
+ 152968.7500p 0
+ 153031.2500p {vdd}
+ 154968.7500p {vdd}
+ 155031.2500p 0
+ 156968.7500p 0
+ 157031.2500p {vdd}
+ 158968.7500p {vdd}
+ 159031.2500p 0
+ 160968.7500p 0
+ 161031.2500p {vdd}
+ 162968.7500p {vdd}
+ 163031.2500p 0
+ 164968.7500p 0
+ 165031.2500p {vdd}
+ 166968.7500p {vdd}
+ 167031.2500p 0
+ 168968.7500p 0
+ 169031.2500p {vdd}
+ 170968.7500p {vdd}
+ 171031.2500p 0
+ 172968.7500p 0
+ 173031.2500p {vdd}
+ 174968.7500p {vdd}
+ 175031.2500p 0
+ 176968.7500p 0
+ 177031.2500p {vdd}
+ 178968.7500p {vdd}
+ 179031.2500p 0
+ 180968.7500p 0
+ 181031.2500p {vdd}
+ 182968.7500p {vdd}
+ 183031.2500p 0
+ 184968.7500p 0
+ 185031.2500p {vdd}
+ 186968.7500p {vdd}
+ 187031.2500p 0
+ 188968.7500p 0
+ 189031.2500p {vdd}
+ 190968.7500p {vdd}
+ 191031.2500p 0
+ 192968.7500p 0
+ 193031.2500p {vdd}
+ 194968.7500p {vdd}
+ 195031.2500p 0
+ 196968.7500p 0
+ 197031.2500p {vdd}
+ 198968.7500p {vdd}
+ 199031.2500p 0
+ 200968.7500p 0
+ 201031.2500p {vdd}
+ 202968.7500p {vdd}
+ 203031.2500p 0
+ 204968.7500p 0
+ 205031.2500p {vdd}
+ 206968.7500p {vdd}
+ 207031.2500p 0
+ 208968.7500p 0
+ 209031.2500p {vdd}
+ 210968.7500p {vdd}
+ 211031.2500p 0
+ 212968.7500p 0
+ 213031.2500p {vdd}
+ 214968.7500p {vdd}
+ 215031.2500p 0
+ 216968.7500p 0
+ 217031.2500p {vdd}
+ 218968.7500p {vdd}
+ 219031.2500p 0
+ 220968.7500p 0
+ 221031.2500p {vdd}
+ 222968.7500p {vdd}
+ 223031.2500p 0
+ 224968.7500p 0
+ 225031.2500p {vdd}
+ 226968.7500p {vdd}
+ 227031.2500p 0
+ 228968.7500p 0
+ 229031.2500p {vdd}
+ 230968.7500p {vdd}
+ 231031.2500p 0
+ 232968.7500p 0
+ 233031.2500p {vdd}
+ 234968.7500p {vdd}
+ 235031.2500p 0
+ 236968.7500p 0
+ 237031.2500p {vdd}
+ 238968.7500p {vdd}
+ 239031.2500p 0
+ 240968.7500p 0
+ 241031.2500p {vdd}
+ 242968.7500p {vdd}
+ 243031.2500p 0
+ 244968.7500p 0
+ 245031.2500p {vdd}
+ 246968.7500p {vdd}
+ 247031.2500p 0
+ 248968.7500p 0
+ 249031.2500p {vdd}
+ 250968.7500p {vdd}
+ 251031.2500p 0
+ 252968.7500p 0
+ 253031.2500p {vdd}
+ 254968.7500p {vdd}
+ 255031.2500p 0
+ 256968.7500p 0
+ 257031.2500p {vdd}
+ 258968.7500p {vdd}
+ 259031.2500p 0
+ 260968.7500p 0
+ 261031.2500p {vdd}
+ 262968.7500p {vdd}
+ 263031.2500p 0
+ 264968.7500p 0
+ 265031.2500p {vdd}
+ 266968.7500p {vdd}
+ 267031.2500p 0
+ 268968.7500p 0
+ 269031.2500p {vdd}
+ 270968.7500p {vdd}
+ 271031.2500p 0
+ 272968.7500p 0
+ 273031.2500p {vdd}
+ 274968.7500p {vdd}
+ 275031.2500p 0
+ 276968.7500p 0
+ 277031.2500p {vdd}
+ 278968.7500p {vdd}
+ 279031.2500p 0
+ 280968.7500p 0
+ 281031.2500p {vdd}
+ 282968.7500p {vdd}
+ 283031.2500p 0
+ 284968.7500p 0
+ 285031.2500p {vdd}
+ 286968.7500p {vdd}
+ 287031.2500p 0
+ 288968.7500p 0
+ 289031.2500p {vdd}
+ 290968.7500p {vdd}
+ 291031.2500p 0
+ 292968.7500p 0
+ 293031.2500p {vdd}
+ 294968.7500p {vdd}
+ 295031.2500p 0
+ 296968.7500p 0
+ 297031.2500p {vdd}
+ 298968.7500p {vdd}
+ 299031.2500p 0
+ 300968.7500p 0
+ 301031.2500p {vdd}
+ 302968.7500p {vdd}
+ 303031.2500p 0
+ 304968.7500p 0
+ 305031.2500p {vdd}
+ 306968.7500p {vdd}
+ 307031.2500p 0
+ 308968.7500p 0
+ 309031.2500p {vdd}
+ 310968.7500p {vdd}
+ 311031.2500p 0
+ 312968.7500p 0
+ 313031.2500p {vdd}
+ 314968.7500p {vdd}
+ 315031.2500p 0
+ 316968.7500p 0
+ 317031.2500p {vdd}
+ 318968.7500p {vdd}
+ 319031.2500p 0
+ 320968.7500p 0
+ 321031.2500p {vdd}
+ 322968.7500p {vdd}
+ 323031.2500p 0
+ 324968.7500p 0
+ 325031.2500p {vdd}
+ 326968.7500p {vdd}
+ 327031.2500p 0
+ 328968.7500p 0
+ 329031.2500p {vdd}
+ 330968.7500p {vdd}
+ 331031.2500p 0
+ 332968.7500p 0
+ 333031.2500p {vdd}
+ 334968.7500p {vdd}
+ 335031.2500p 0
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
+ 136968.7500p 0
+ 137031.2500p {vdd}
+ 138968.7500p {vdd}
+ 139031.2500p 0
+ 140968.7500p 0
+ 141031.2500p {vdd}
+ 142968.7500p {vdd}
+ 143031.2500p 0
+ 144968.7500p 0
+ 145031.2500p {vdd}
+ 146968.7500p {vdd}
+ 147031.2500p 0
+ 148968.7500p 0
+ 149031.2500p {vdd}
+ 150968.7500p {vdd}
+ 151031.2500p 0
+ 152968.7500p 0
+ 153031.2500p {vdd}
+ 154968.7500p {vdd}
+ 155031.2500p 0
+ 156968.7500p 0
+ 157031.2500p {vdd}
+ 158968.7500p {vdd}
+ 159031.2500p 0
+ 160968.7500p 0
+ 161031.2500p {vdd}
+ 162968.7500p {vdd}
+ 163031.2500p 0
+ 164968.7500p 0
+ 165031.2500p {vdd}
+ 166968.7500p {vdd}
+ 167031.2500p 0
+ 168968.7500p 0
+ 169031.2500p {vdd}
+ 170968.7500p {vdd}
+ 171031.2500p 0
+ 172968.7500p 0
+ 173031.2500p {vdd}
+ 174968.7500p {vdd}
+ 175031.2500p 0
+ 176968.7500p 0
+ 177031.2500p {vdd}
+ 178968.7500p {vdd}
+ 179031.2500p 0
+ 180968.7500p 0
+ 181031.2500p {vdd}
+ 182968.7500p {vdd}
+ 183031.2500p 0
+ 184968.7500p 0
+ 185031.2500p {vdd}
+ 186968.7500p {vdd}
+ 187031.2500p 0
+ 188968.7500p 0
+ 189031.2500p {vdd}
+ 190968.7500p {vdd}
+ 191031.2500p 0
+ 192968.7500p 0
+ 193031.2500p {vdd}
+ 194968.7500p {vdd}
+ 195031.2500p 0
+ 196968.7500p 0
+ 197031.2500p {vdd}
+ 198968.7500p {vdd}
+ 199031.2500p 0
+ 200968.7500p 0
+ 201031.2500p {vdd}
+ 202968.7500p {vdd}
+ 203031.2500p 0
+ 204968.7500p 0
+ 205031.2500p {vdd}
+ 206968.7500p {vdd}
+ 207031.2500p 0
+ 208968.7500p 0
+ 209031.2500p {vdd}
+ 210968.7500p {vdd}
+ 211031.2500p 0
+ 212968.7500p 0
+ 213031.2500p {vdd}
+ 214968.7500p {vdd}
+ 215031.2500p 0
+ 216968.7500p 0
+ 217031.2500p {vdd}
+ 218968.7500p {vdd}
+ 219031.2500p 0
+ 220968.7500p 0
+ 221031.2500p {vdd}
+ 222968.7500p {vdd}
+ 223031.2500p 0
+ 224968.7500p 0
+ 225031.2500p {vdd}
+ 226968.7500p {vdd}
+ 227031.2500p 0
+ 228968.7500p 0
+ 229031.2500p {vdd}
+ 230968.7500p {vdd}
+ 231031.2500p 0
+ 232968.7500p 0
+ 233031.2500p {vdd}
+ 234968.7500p {vdd}
+ 235031.2500p 0
+ 236968.7500p 0
+ 237031.2500p {vdd}
+ 238968.7500p {vdd}
+ 239031.2500p 0
+ 240968.7500p 0
+ 241031.2500p {vdd}
+ 242968.7500p {vdd}
+ 243031.2500p 0
+ 244968.7500p 0
+ 245031.2500p {vdd}
+ 246968.7500p {vdd}
+ 247031.2500p 0
+ 248968.7500p 0
+ 249031.2500p {vdd}
+ 250968.7500p {vdd}
+ 251031.2500p 0
+ 252968.7500p 0
+ 253031.2500p {vdd}
+ 254968.7500p {vdd}
+ 255031.2500p 0
+ 256968.7500p 0
+ 257031.2500p {vdd}
+ 258968.7500p {vdd}
+ 259031.2500p 0
+ 260968.7500p 0
+ 261031.2500p {vdd}
+ 262968.7500p {vdd}
+ 263031.2500p 0
+ 264968.7500p 0
+ 265031.2500p {vdd}
+ 266968.7500p {vdd}
+ 267031.2500p 0
+ 268968.7500p 0
+ 269031.2500p {vdd}
+ 270968.7500p {vdd}
+ 271031.2500p 0
+ 272968.7500p 0
+ 273031.2500p {vdd}
+ 274968.7500p {vdd}
+ 275031.2500p 0
+ 276968.7500p 0
+ 277031.2500p {vdd}
+ 278968.7500p {vdd}
+ 279031.2500p 0
+ 280968.7500p 0
+ 281031.2500p {vdd}
+ 282968.7500p {vdd}
+ 283031.2500p 0
+ 284968.7500p 0
+ 285031.2500p {vdd}
+ 286968.7500p {vdd}
+ 287031.2500p 0
+ 288968.7500p 0
+ 289031.2500p {vdd}
+ 290968.7500p {vdd}
+ 291031.2500p 0
+ 292968.7500p 0
+ 293031.2500p {vdd}
+ 294968.7500p {vdd}
+ 295031.2500p 0
+ 296968.7500p 0
+ 297031.2500p {vdd}
+ 298968.7500p {vdd}
+ 299031.2500p 0
+ 300968.7500p 0
+ 301031.2500p {vdd}
+ 302968.7500p {vdd}
+ 303031.2500p 0
+ 304968.7500p 0
+ 305031.2500p {vdd}
+ 306968.7500p {vdd}
+ 307031.2500p 0
+ 308968.7500p 0
+ 309031.2500p {vdd}
+ 310968.7500p {vdd}
+ 311031.2500p 0
+ 312968.7500p 0
+ 313031.2500p {vdd}
+ 314968.7500p {vdd}
+ 315031.2500p 0
+ 316968.7500p 0
+ 317031.2500p {vdd}
+ 318968.7500p {vdd}
+ 319031.2500p 0
+ 320968.7500p 0
+ 321031.2500p {vdd}
+ 322968.7500p {vdd}
+ 323031.2500p 0
+ 324968.7500p 0
+ 325031.2500p {vdd}
+ 326968.7500p {vdd}
+ 327031.2500p 0
+ 328968.7500p 0
+ 329031.2500p {vdd}
+ 330968.7500p {vdd}
+ 331031.2500p 0
+ 332968.7500p 0
+ 333031.2500p {vdd}
+ 334968.7500p {vdd}
+ 335031.2500p 0
+ )
vfb fb_src 0 pwl(
+ 0 0
+ 968.7500p 0
+ 1031.2500p {vdd}
+ 2968.7500p {vdd}
+ 3031.2500p 0
+ 4958.7500p 0
+ 5021.2500p {vdd}
+ 6958.7500p {vdd}
+ 7021.2500p 0
+ 8959.0000p 0
+ 9021.5000p {vdd}
+ 10959.0000p {vdd}
+ 11021.5000p 0
+ 12959.2500p 0
+ 13021.7500p {vdd}
+ 14959.2500p {vdd}
+ 15021.7500p 0
+ 16959.5000p 0
+ 17022.0000p {vdd}
+ 18959.5000p {vdd}
+ 19022.0000p 0
+ 20959.7500p 0
+ 21022.2500p {vdd}
+ 22959.7500p {vdd}
+ 23022.2500p 0
+ 24960.0000p 0
+ 25022.5000p {vdd}
+ 26960.0000p {vdd}
+ 27022.5000p 0
+ 28960.2500p 0
+ 29022.7500p {vdd}
+ 30960.2500p {vdd}
+ 31022.7500p 0
+ 32960.5000p 0
+ 33023.0000p {vdd}
+ 34960.5000p {vdd}
+ 35023.0000p 0
+ 36960.7500p 0
+ 37023.2500p {vdd}
+ 38960.7500p {vdd}
+ 39023.2500p 0
+ 40961.0000p 0
+ 41023.5000p {vdd}
+ 42961.0000p {vdd}
+ 43023.5000p 0
+ 44961.2500p 0
+ 45023.7500p {vdd}
+ 46961.2500p {vdd}
+ 47023.7500p 0
+ 48961.5000p 0
+ 49024.0000p {vdd}
+ 50961.5000p {vdd}
+ 51024.0000p 0
+ 52961.7500p 0
+ 53024.2500p {vdd}
+ 54961.7500p {vdd}
+ 55024.2500p 0
+ 56962.0000p 0
+ 57024.5000p {vdd}
+ 58962.0000p {vdd}
+ 59024.5000p 0
+ 60962.2500p 0
+ 61024.7500p {vdd}
+ 62962.2500p {vdd}
+ 63024.7500p 0
+ 64962.5000p 0
+ 65025.0000p {vdd}
+ 66962.5000p {vdd}
+ 67025.0000p 0
+ 68962.7500p 0
+ 69025.2500p {vdd}
+ 70962.7500p {vdd}
+ 71025.2500p 0
+ 72963.0000p 0
+ 73025.5000p {vdd}
+ 74963.0000p {vdd}
+ 75025.5000p 0
+ 76963.2500p 0
+ 77025.7500p {vdd}
+ 78963.2500p {vdd}
+ 79025.7500p 0
+ 80963.5000p 0
+ 81026.0000p {vdd}
+ 82963.5000p {vdd}
+ 83026.0000p 0
+ 84963.7500p 0
+ 85026.2500p {vdd}
+ 86963.7500p {vdd}
+ 87026.2500p 0
+ 88964.0000p 0
+ 89026.5000p {vdd}
+ 90964.0000p {vdd}
+ 91026.5000p 0
+ 92964.2500p 0
+ 93026.7500p {vdd}
+ 94964.2500p {vdd}
+ 95026.7500p 0
+ 96964.5000p 0
+ 97027.0000p {vdd}
+ 98964.5000p {vdd}
+ 99027.0000p 0
+ 100964.7500p 0
+ 101027.2500p {vdd}
+ 102964.7500p {vdd}
+ 103027.2500p 0
+ 104965.0000p 0
+ 105027.5000p {vdd}
+ 106965.0000p {vdd}
+ 107027.5000p 0
+ 108965.2500p 0
+ 109027.7500p {vdd}
+ 110965.2500p {vdd}
+ 111027.7500p 0
+ 112965.5000p 0
+ 113028.0000p {vdd}
+ 114965.5000p {vdd}
+ 115028.0000p 0
+ 116965.7500p 0
+ 117028.2500p {vdd}
+ 118965.7500p {vdd}
+ 119028.2500p 0
+ 120966.0000p 0
+ 121028.5000p {vdd}
+ 122966.0000p {vdd}
+ 123028.5000p 0
+ 124966.2500p 0
+ 125028.7500p {vdd}
+ 126966.2500p {vdd}
+ 127028.7500p 0
+ 128966.5000p 0
+ 129029.0000p {vdd}
+ 130966.5000p {vdd}
+ 131029.0000p 0
+ 132966.7500p 0
+ 133029.2500p {vdd}
+ 134966.7500p {vdd}
+ 135029.2500p 0
+ 136967.0000p 0
+ 137029.5000p {vdd}
+ 138967.0000p {vdd}
+ 139029.5000p 0
+ 140967.2500p 0
+ 141029.7500p {vdd}
+ 142967.2500p {vdd}
+ 143029.7500p 0
+ 144967.5000p 0
+ 145030.0000p {vdd}
+ 146967.5000p {vdd}
+ 147030.0000p 0
+ 148967.7500p 0
+ 149030.2500p {vdd}
+ 150967.7500p {vdd}
+ 151030.2500p 0
+ 152968.0000p 0
+ 153030.5000p {vdd}
+ 154968.0000p {vdd}
+ 155030.5000p 0
+ 156968.2500p 0
+ 157030.7500p {vdd}
+ 158968.2500p {vdd}
+ 159030.7500p 0
+ 160968.5000p 0
+ 161031.0000p {vdd}
+ 162968.5000p {vdd}
+ 163031.0000p 0
+ 164968.7500p 0
+ 165031.2500p {vdd}
+ 166968.7500p {vdd}
+ 167031.2500p 0
+ 168969.0000p 0
+ 169031.5000p {vdd}
+ 170969.0000p {vdd}
+ 171031.5000p 0
+ 172969.2500p 0
+ 173031.7500p {vdd}
+ 174969.2500p {vdd}
+ 175031.7500p 0
+ 176969.5000p 0
+ 177032.0000p {vdd}
+ 178969.5000p {vdd}
+ 179032.0000p 0
+ 180969.7500p 0
+ 181032.2500p {vdd}
+ 182969.7500p {vdd}
+ 183032.2500p 0
+ 184970.0000p 0
+ 185032.5000p {vdd}
+ 186970.0000p {vdd}
+ 187032.5000p 0
+ 188970.2500p 0
+ 189032.7500p {vdd}
+ 190970.2500p {vdd}
+ 191032.7500p 0
+ 192970.5000p 0
+ 193033.0000p {vdd}
+ 194970.5000p {vdd}
+ 195033.0000p 0
+ 196970.7500p 0
+ 197033.2500p {vdd}
+ 198970.7500p {vdd}
+ 199033.2500p 0
+ 200971.0000p 0
+ 201033.5000p {vdd}
+ 202971.0000p {vdd}
+ 203033.5000p 0
+ 204971.2500p 0
+ 205033.7500p {vdd}
+ 206971.2500p {vdd}
+ 207033.7500p 0
+ 208971.5000p 0
+ 209034.0000p {vdd}
+ 210971.5000p {vdd}
+ 211034.0000p 0
+ 212971.7500p 0
+ 213034.2500p {vdd}
+ 214971.7500p {vdd}
+ 215034.2500p 0
+ 216972.0000p 0
+ 217034.5000p {vdd}
+ 218972.0000p {vdd}
+ 219034.5000p 0
+ 220972.2500p 0
+ 221034.7500p {vdd}
+ 222972.2500p {vdd}
+ 223034.7500p 0
+ 224972.5000p 0
+ 225035.0000p {vdd}
+ 226972.5000p {vdd}
+ 227035.0000p 0
+ 228972.7500p 0
+ 229035.2500p {vdd}
+ 230972.7500p {vdd}
+ 231035.2500p 0
+ 232973.0000p 0
+ 233035.5000p {vdd}
+ 234973.0000p {vdd}
+ 235035.5000p 0
+ 236973.2500p 0
+ 237035.7500p {vdd}
+ 238973.2500p {vdd}
+ 239035.7500p 0
+ 240973.5000p 0
+ 241036.0000p {vdd}
+ 242973.5000p {vdd}
+ 243036.0000p 0
+ 244973.7500p 0
+ 245036.2500p {vdd}
+ 246973.7500p {vdd}
+ 247036.2500p 0
+ 248974.0000p 0
+ 249036.5000p {vdd}
+ 250974.0000p {vdd}
+ 251036.5000p 0
+ 252974.2500p 0
+ 253036.7500p {vdd}
+ 254974.2500p {vdd}
+ 255036.7500p 0
+ 256974.5000p 0
+ 257037.0000p {vdd}
+ 258974.5000p {vdd}
+ 259037.0000p 0
+ 260974.7500p 0
+ 261037.2500p {vdd}
+ 262974.7500p {vdd}
+ 263037.2500p 0
+ 264975.0000p 0
+ 265037.5000p {vdd}
+ 266975.0000p {vdd}
+ 267037.5000p 0
+ 268975.2500p 0
+ 269037.7500p {vdd}
+ 270975.2500p {vdd}
+ 271037.7500p 0
+ 272975.5000p 0
+ 273038.0000p {vdd}
+ 274975.5000p {vdd}
+ 275038.0000p 0
+ 276975.7500p 0
+ 277038.2500p {vdd}
+ 278975.7500p {vdd}
+ 279038.2500p 0
+ 280976.0000p 0
+ 281038.5000p {vdd}
+ 282976.0000p {vdd}
+ 283038.5000p 0
+ 284976.2500p 0
+ 285038.7500p {vdd}
+ 286976.2500p {vdd}
+ 287038.7500p 0
+ 288976.5000p 0
+ 289039.0000p {vdd}
+ 290976.5000p {vdd}
+ 291039.0000p 0
+ 292976.7500p 0
+ 293039.2500p {vdd}
+ 294976.7500p {vdd}
+ 295039.2500p 0
+ 296977.0000p 0
+ 297039.5000p {vdd}
+ 298977.0000p {vdd}
+ 299039.5000p 0
+ 300977.2500p 0
+ 301039.7500p {vdd}
+ 302977.2500p {vdd}
+ 303039.7500p 0
+ 304977.5000p 0
+ 305040.0000p {vdd}
+ 306977.5000p {vdd}
+ 307040.0000p 0
+ 308977.7500p 0
+ 309040.2500p {vdd}
+ 310977.7500p {vdd}
+ 311040.2500p 0
+ 312978.0000p 0
+ 313040.5000p {vdd}
+ 314978.0000p {vdd}
+ 315040.5000p 0
+ 316978.2500p 0
+ 317040.7500p {vdd}
+ 318978.2500p {vdd}
+ 319040.7500p 0
+ 320978.5000p 0
+ 321041.0000p {vdd}
+ 322978.5000p {vdd}
+ 323041.0000p 0
+ 324978.7500p 0
+ 325041.2500p {vdd}
+ 326978.7500p {vdd}
+ 327041.2500p 0
+ 328968.7500p 0
+ 329031.2500p {vdd}
+ 330968.7500p {vdd}
+ 331031.2500p 0
+ 332968.7500p 0
+ 333031.2500p {vdd}
+ 334968.7500p {vdd}
+ 335031.2500p 0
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
