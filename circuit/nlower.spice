* nlower
* nfet_01v8_lvt at L 0.15 um gives about 1.22 kOhm um at VGS 1.2 V ss_cold (switch table).
.subckt nlower ACP ACN GND

* 320 um each: 3.8 Ohm at ss_cold against the 4 Ohm budget; off leakage 0.4 uA at ff_hot
XM1 ACN ACP GND GND sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32
+ ad=46.4 as=46.4 pd=339 ps=339
XM2 ACP ACN GND GND sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32
+ ad=46.4 as=46.4 pd=339 ps=339

* wire load: each input bus about 150 um of met2, 0.05 fF/um
CACP ACP 0 8f
CACN ACN 0 8f
.ends nlower
