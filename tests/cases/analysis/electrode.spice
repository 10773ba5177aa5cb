* electrode: series resistance, double layer and charge transfer
.subckt electrode EA EB
RS  EA  dl  4.7k
CDL dl  EB  330n
RCT dl  EB  40meg
.ends electrode
