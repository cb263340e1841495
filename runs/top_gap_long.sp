dll_tdc channel: reference gaps of 3, 25 missing edges, each followed by a relock
* written by benches/top_deck.py; edit the generator, not this deck
.include $ROOT/cells/tdc_slice.spice
.include $ROOT/cells/dll_chain.spice
.include $ROOT/cells/tdc_core.spice
.include $ROOT/cells/hit_ctrl.spice
.include $ROOT/cells/bias_gen.spice
.include $ROOT/cells/dll_tdc.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
Iib vdd ibias 10u

* STIMULI
vref refs 0 pwl(0.00000n 0 2.50000n 0 2.56000n {vdd} 7.50000n {vdd} 7.56000n 0 12.50000n 0
+ 12.56000n {vdd} 17.50000n {vdd} 17.56000n 0 22.50000n 0 22.56000n {vdd} 27.50000n {vdd}
+ 27.56000n 0 32.50000n 0 32.56000n {vdd} 37.50000n {vdd} 37.56000n 0 42.50000n 0
+ 42.56000n {vdd} 47.50000n {vdd} 47.56000n 0 52.50000n 0 52.56000n {vdd} 57.50000n {vdd}
+ 57.56000n 0 62.50000n 0 62.56000n {vdd} 67.50000n {vdd} 67.56000n 0 72.50000n 0
+ 72.56000n {vdd} 77.50000n {vdd} 77.56000n 0 82.50000n 0 82.56000n {vdd} 87.50000n {vdd}
+ 87.56000n 0 92.50000n 0 92.56000n {vdd} 97.50000n {vdd} 97.56000n 0 102.50000n 0
+ 102.56000n {vdd} 107.50000n {vdd} 107.56000n 0 112.50000n 0 112.56000n {vdd} 117.50000n {vdd}
+ 117.56000n 0 122.50000n 0 122.56000n {vdd} 127.50000n {vdd} 127.56000n 0 132.50000n 0
+ 132.56000n {vdd} 137.50000n {vdd} 137.56000n 0 142.50000n 0 142.56000n {vdd} 147.50000n {vdd}
+ 147.56000n 0 152.50000n 0 152.56000n {vdd} 157.50000n {vdd} 157.56000n 0 162.50000n 0
+ 162.56000n {vdd} 167.50000n {vdd} 167.56000n 0 172.50000n 0 172.56000n {vdd} 177.50000n {vdd}
+ 177.56000n 0 182.50000n 0 182.56000n {vdd} 187.50000n {vdd} 187.56000n 0 192.50000n 0
+ 192.56000n {vdd} 197.50000n {vdd} 197.56000n 0 202.50000n 0 202.56000n {vdd} 207.50000n {vdd}
+ 207.56000n 0 212.50000n 0 212.56000n {vdd} 217.50000n {vdd} 217.56000n 0 222.50000n 0
+ 222.56000n {vdd} 227.50000n {vdd} 227.56000n 0 232.50000n 0 232.56000n {vdd} 237.50000n {vdd}
+ 237.56000n 0 242.50000n 0 242.56000n {vdd} 247.50000n {vdd} 247.56000n 0 252.50000n 0
+ 252.56000n {vdd} 257.50000n {vdd} 257.56000n 0 262.50000n 0 262.56000n {vdd} 267.50000n {vdd}
+ 267.56000n 0 272.50000n 0 272.56000n {vdd} 277.50000n {vdd} 277.56000n 0 282.50000n 0
+ 282.56000n {vdd} 287.50000n {vdd} 287.56000n 0 292.50000n 0 292.56000n {vdd} 297.50000n {vdd}
+ 297.56000n 0 302.50000n 0 302.56000n {vdd} 307.50000n {vdd} 307.56000n 0 312.50000n 0
+ 312.56000n {vdd} 317.50000n {vdd} 317.56000n 0 322.50000n 0 322.56000n {vdd} 327.50000n {vdd}
+ 327.56000n 0 332.50000n 0 332.56000n {vdd} 337.50000n {vdd} 337.56000n 0 342.50000n 0
+ 342.56000n {vdd} 347.50000n {vdd} 347.56000n 0 352.50000n 0 352.56000n {vdd} 357.50000n {vdd}
+ 357.56000n 0 362.50000n 0 362.56000n {vdd} 367.50000n {vdd} 367.56000n 0 372.50000n 0
+ 372.56000n {vdd} 377.50000n {vdd} 377.56000n 0 382.50000n 0 382.56000n {vdd} 387.50000n {vdd}
+ 387.56000n 0 392.50000n 0 392.56000n {vdd} 397.50000n {vdd} 397.56000n 0 402.50000n 0
+ 402.56000n {vdd} 407.50000n {vdd} 407.56000n 0 412.50000n 0 412.56000n {vdd} 417.50000n {vdd}
+ 417.56000n 0 422.50000n 0 422.56000n {vdd} 427.50000n {vdd} 427.56000n 0 432.50000n 0
+ 432.56000n {vdd} 437.50000n {vdd} 437.56000n 0 442.50000n 0 442.56000n {vdd} 447.50000n {vdd}
+ 447.56000n 0 452.50000n 0 452.56000n {vdd} 457.50000n {vdd} 457.56000n 0 462.50000n 0
+ 462.56000n {vdd} 467.50000n {vdd} 467.56000n 0 472.50000n 0 472.56000n {vdd} 477.50000n {vdd}
+ 477.56000n 0 482.50000n 0 482.56000n {vdd} 487.50000n {vdd} 487.56000n 0 492.50000n 0
+ 492.56000n {vdd} 497.50000n {vdd} 497.56000n 0 502.50000n 0 502.56000n {vdd} 507.50000n {vdd}
+ 507.56000n 0 512.50000n 0 512.56000n {vdd} 517.50000n {vdd} 517.56000n 0 522.50000n 0
+ 522.56000n {vdd} 527.50000n {vdd} 527.56000n 0 532.50000n 0 532.56000n {vdd} 537.50000n {vdd}
+ 537.56000n 0 542.50000n 0 542.56000n {vdd} 547.50000n {vdd} 547.56000n 0 552.50000n 0
+ 552.56000n {vdd} 557.50000n {vdd} 557.56000n 0 562.50000n 0 562.56000n {vdd} 567.50000n {vdd}
+ 567.56000n 0 572.50000n 0 572.56000n {vdd} 577.50000n {vdd} 577.56000n 0 582.50000n 0
+ 582.56000n {vdd} 587.50000n {vdd} 587.56000n 0 592.50000n 0 592.56000n {vdd} 597.50000n {vdd}
+ 597.56000n 0 602.50000n 0 602.56000n {vdd} 607.50000n {vdd} 607.56000n 0 612.50000n 0
+ 612.56000n {vdd} 617.50000n {vdd} 617.56000n 0 622.50000n 0 622.56000n {vdd} 627.50000n {vdd}
+ 627.56000n 0 632.50000n 0 632.56000n {vdd} 637.50000n {vdd} 637.56000n 0 642.50000n 0
+ 642.56000n {vdd} 647.50000n {vdd} 647.56000n 0 652.50000n 0 652.56000n {vdd} 657.50000n {vdd}
+ 657.56000n 0 662.50000n 0 662.56000n {vdd} 667.50000n {vdd} 667.56000n 0 672.50000n 0
+ 672.56000n {vdd} 677.50000n {vdd} 677.56000n 0 682.50000n 0 682.56000n {vdd} 687.50000n {vdd}
+ 687.56000n 0 692.50000n 0 692.56000n {vdd} 697.50000n {vdd} 697.56000n 0 702.50000n 0
+ 702.56000n {vdd} 707.50000n {vdd} 707.56000n 0 712.50000n 0 712.56000n {vdd} 717.50000n {vdd}
+ 717.56000n 0 722.50000n 0 722.56000n {vdd} 727.50000n {vdd} 727.56000n 0 762.50000n 0
+ 762.56000n {vdd} 767.50000n {vdd} 767.56000n 0 772.50000n 0 772.56000n {vdd} 777.50000n {vdd}
+ 777.56000n 0 782.50000n 0 782.56000n {vdd} 787.50000n {vdd} 787.56000n 0 792.50000n 0
+ 792.56000n {vdd} 797.50000n {vdd} 797.56000n 0 802.50000n 0 802.56000n {vdd} 807.50000n {vdd}
+ 807.56000n 0 812.50000n 0 812.56000n {vdd} 817.50000n {vdd} 817.56000n 0 822.50000n 0
+ 822.56000n {vdd} 827.50000n {vdd} 827.56000n 0 832.50000n 0 832.56000n {vdd} 837.50000n {vdd}
+ 837.56000n 0 842.50000n 0 842.56000n {vdd} 847.50000n {vdd} 847.56000n 0 852.50000n 0
+ 852.56000n {vdd} 857.50000n {vdd} 857.56000n 0 862.50000n 0 862.56000n {vdd} 867.50000n {vdd}
+ 867.56000n 0 872.50000n 0 872.56000n {vdd} 877.50000n {vdd} 877.56000n 0 882.50000n 0
+ 882.56000n {vdd} 887.50000n {vdd} 887.56000n 0 892.50000n 0 892.56000n {vdd} 897.50000n {vdd}
+ 897.56000n 0 902.50000n 0 902.56000n {vdd} 907.50000n {vdd} 907.56000n 0 912.50000n 0
+ 912.56000n {vdd} 917.50000n {vdd} 917.56000n 0 922.50000n 0 922.56000n {vdd} 927.50000n {vdd}
+ 927.56000n 0 932.50000n 0 932.56000n {vdd} 937.50000n {vdd} 937.56000n 0 942.50000n 0
+ 942.56000n {vdd} 947.50000n {vdd} 947.56000n 0 952.50000n 0 952.56000n {vdd} 957.50000n {vdd}
+ 957.56000n 0 962.50000n 0 962.56000n {vdd} 967.50000n {vdd} 967.56000n 0 972.50000n 0
+ 972.56000n {vdd} 977.50000n {vdd} 977.56000n 0 982.50000n 0 982.56000n {vdd} 987.50000n {vdd}
+ 987.56000n 0 992.50000n 0 992.56000n {vdd} 997.50000n {vdd} 997.56000n 0 1002.50000n 0
+ 1002.56000n {vdd} 1007.50000n {vdd} 1007.56000n 0 1012.50000n 0 1012.56000n {vdd} 1017.50000n {vdd}
+ 1017.56000n 0 1022.50000n 0 1022.56000n {vdd} 1027.50000n {vdd} 1027.56000n 0 1032.50000n 0
+ 1032.56000n {vdd} 1037.50000n {vdd} 1037.56000n 0 1042.50000n 0 1042.56000n {vdd} 1047.50000n {vdd}
+ 1047.56000n 0 1052.50000n 0 1052.56000n {vdd} 1057.50000n {vdd} 1057.56000n 0 1062.50000n 0
+ 1062.56000n {vdd} 1067.50000n {vdd} 1067.56000n 0 1072.50000n 0 1072.56000n {vdd} 1077.50000n {vdd}
+ 1077.56000n 0 1082.50000n 0 1082.56000n {vdd} 1087.50000n {vdd} 1087.56000n 0 1092.50000n 0
+ 1092.56000n {vdd} 1097.50000n {vdd} 1097.56000n 0 1102.50000n 0 1102.56000n {vdd} 1107.50000n {vdd}
+ 1107.56000n 0 1112.50000n 0 1112.56000n {vdd} 1117.50000n {vdd} 1117.56000n 0 1122.50000n 0
+ 1122.56000n {vdd} 1127.50000n {vdd} 1127.56000n 0 1132.50000n 0 1132.56000n {vdd} 1137.50000n {vdd}
+ 1137.56000n 0 1142.50000n 0 1142.56000n {vdd} 1147.50000n {vdd} 1147.56000n 0 1152.50000n 0
+ 1152.56000n {vdd} 1157.50000n {vdd} 1157.56000n 0 1162.50000n 0 1162.56000n {vdd} 1167.50000n {vdd}
+ 1167.56000n 0 1172.50000n 0 1172.56000n {vdd} 1177.50000n {vdd} 1177.56000n 0 1182.50000n 0
+ 1182.56000n {vdd} 1187.50000n {vdd} 1187.56000n 0 1192.50000n 0 1192.56000n {vdd} 1197.50000n {vdd}
+ 1197.56000n 0 1202.50000n 0 1202.56000n {vdd} 1207.50000n {vdd} 1207.56000n 0 1212.50000n 0
+ 1212.56000n {vdd} 1217.50000n {vdd} 1217.56000n 0 1222.50000n 0 1222.56000n {vdd} 1227.50000n {vdd}
+ 1227.56000n 0 1232.50000n 0 1232.56000n {vdd} 1237.50000n {vdd} 1237.56000n 0 1242.50000n 0
+ 1242.56000n {vdd} 1247.50000n {vdd} 1247.56000n 0 1252.50000n 0 1252.56000n {vdd} 1257.50000n {vdd}
+ 1257.56000n 0 1262.50000n 0 1262.56000n {vdd} 1267.50000n {vdd} 1267.56000n 0 1272.50000n 0
+ 1272.56000n {vdd} 1277.50000n {vdd} 1277.56000n 0 1282.50000n 0 1282.56000n {vdd} 1287.50000n {vdd}
+ 1287.56000n 0 1292.50000n 0 1292.56000n {vdd} 1297.50000n {vdd} 1297.56000n 0 1302.50000n 0
+ 1302.56000n {vdd} 1307.50000n {vdd} 1307.56000n 0 1312.50000n 0 1312.56000n {vdd} 1317.50000n {vdd}
+ 1317.56000n 0 1322.50000n 0 1322.56000n {vdd} 1327.50000n {vdd} 1327.56000n 0 1332.50000n 0
+ 1332.56000n {vdd} 1337.50000n {vdd} 1337.56000n 0 1342.50000n 0 1342.56000n {vdd} 1347.50000n {vdd}
+ 1347.56000n 0 1352.50000n 0 1352.56000n {vdd} 1357.50000n {vdd} 1357.56000n 0 1362.50000n 0
+ 1362.56000n {vdd} 1367.50000n {vdd} 1367.56000n 0 1372.50000n 0 1372.56000n {vdd} 1377.50000n {vdd}
+ 1377.56000n 0 1382.50000n 0 1382.56000n {vdd} 1387.50000n {vdd} 1387.56000n 0 1392.50000n 0
+ 1392.56000n {vdd} 1397.50000n {vdd} 1397.56000n 0 1402.50000n 0 1402.56000n {vdd} 1407.50000n {vdd}
+ 1407.56000n 0 1412.50000n 0 1412.56000n {vdd} 1417.50000n {vdd} 1417.56000n 0 1422.50000n 0
+ 1422.56000n {vdd} 1427.50000n {vdd} 1427.56000n 0 1432.50000n 0 1432.56000n {vdd} 1437.50000n {vdd}
+ 1437.56000n 0 1442.50000n 0 1442.56000n {vdd} 1447.50000n {vdd} 1447.56000n 0 1452.50000n 0
+ 1452.56000n {vdd} 1457.50000n {vdd} 1457.56000n 0 1712.50000n 0 1712.56000n {vdd} 1717.50000n {vdd}
+ 1717.56000n 0 1722.50000n 0 1722.56000n {vdd} 1727.50000n {vdd} 1727.56000n 0 1732.50000n 0
+ 1732.56000n {vdd} 1737.50000n {vdd} 1737.56000n 0 1742.50000n 0 1742.56000n {vdd} 1747.50000n {vdd}
+ 1747.56000n 0 1752.50000n 0 1752.56000n {vdd} 1757.50000n {vdd} 1757.56000n 0 1762.50000n 0
+ 1762.56000n {vdd} 1767.50000n {vdd} 1767.56000n 0 1772.50000n 0 1772.56000n {vdd} 1777.50000n {vdd}
+ 1777.56000n 0 1782.50000n 0 1782.56000n {vdd} 1787.50000n {vdd} 1787.56000n 0 1792.50000n 0
+ 1792.56000n {vdd} 1797.50000n {vdd} 1797.56000n 0 1802.50000n 0 1802.56000n {vdd} 1807.50000n {vdd}
+ 1807.56000n 0 1812.50000n 0 1812.56000n {vdd} 1817.50000n {vdd} 1817.56000n 0 1822.50000n 0
+ 1822.56000n {vdd} 1827.50000n {vdd} 1827.56000n 0 1832.50000n 0 1832.56000n {vdd} 1837.50000n {vdd}
+ 1837.56000n 0 1842.50000n 0 1842.56000n {vdd} 1847.50000n {vdd} 1847.56000n 0 1852.50000n 0
+ 1852.56000n {vdd} 1857.50000n {vdd} 1857.56000n 0 1862.50000n 0 1862.56000n {vdd} 1867.50000n {vdd}
+ 1867.56000n 0 1872.50000n 0 1872.56000n {vdd} 1877.50000n {vdd} 1877.56000n 0 1882.50000n 0
+ 1882.56000n {vdd} 1887.50000n {vdd} 1887.56000n 0 1892.50000n 0 1892.56000n {vdd} 1897.50000n {vdd}
+ 1897.56000n 0 1902.50000n 0 1902.56000n {vdd} 1907.50000n {vdd} 1907.56000n 0 1912.50000n 0
+ 1912.56000n {vdd} 1917.50000n {vdd} 1917.56000n 0 1922.50000n 0 1922.56000n {vdd} 1927.50000n {vdd}
+ 1927.56000n 0 1932.50000n 0 1932.56000n {vdd} 1937.50000n {vdd} 1937.56000n 0 1942.50000n 0
+ 1942.56000n {vdd} 1947.50000n {vdd} 1947.56000n 0 1952.50000n 0 1952.56000n {vdd} 1957.50000n {vdd}
+ 1957.56000n 0 1962.50000n 0 1962.56000n {vdd} 1967.50000n {vdd} 1967.56000n 0 1972.50000n 0
+ 1972.56000n {vdd} 1977.50000n {vdd} 1977.56000n 0 1982.50000n 0 1982.56000n {vdd} 1987.50000n {vdd}
+ 1987.56000n 0 1992.50000n 0 1992.56000n {vdd} 1997.50000n {vdd} 1997.56000n 0 2002.50000n 0
+ 2002.56000n {vdd} 2007.50000n {vdd} 2007.56000n 0 2012.50000n 0 2012.56000n {vdd} 2017.50000n {vdd}
+ 2017.56000n 0 2022.50000n 0 2022.56000n {vdd} 2027.50000n {vdd} 2027.56000n 0 2032.50000n 0
+ 2032.56000n {vdd} 2037.50000n {vdd} 2037.56000n 0 2042.50000n 0 2042.56000n {vdd} 2047.50000n {vdd}
+ 2047.56000n 0 2052.50000n 0 2052.56000n {vdd} 2057.50000n {vdd} 2057.56000n 0 2062.50000n 0
+ 2062.56000n {vdd} 2067.50000n {vdd} 2067.56000n 0 2072.50000n 0 2072.56000n {vdd} 2077.50000n {vdd}
+ 2077.56000n 0 2082.50000n 0 2082.56000n {vdd} 2087.50000n {vdd} 2087.56000n 0 2092.50000n 0
+ 2092.56000n {vdd} 2097.50000n {vdd} 2097.56000n 0 2102.50000n 0 2102.56000n {vdd} 2107.50000n {vdd}
+ 2107.56000n 0 2112.50000n 0 2112.56000n {vdd} 2117.50000n {vdd} 2117.56000n 0 2122.50000n 0
+ 2122.56000n {vdd} 2127.50000n {vdd} 2127.56000n 0 2132.50000n 0 2132.56000n {vdd} 2137.50000n {vdd}
+ 2137.56000n 0 2142.50000n 0 2142.56000n {vdd} 2147.50000n {vdd} 2147.56000n 0 2152.50000n 0
+ 2152.56000n {vdd} 2157.50000n {vdd} 2157.56000n 0 2162.50000n 0 2162.56000n {vdd} 2167.50000n {vdd}
+ 2167.56000n 0 2172.50000n 0 2172.56000n {vdd} 2177.50000n {vdd} 2177.56000n 0 2182.50000n 0
+ 2182.56000n {vdd} 2187.50000n {vdd} 2187.56000n 0 2192.50000n 0 2192.56000n {vdd} 2197.50000n {vdd}
+ 2197.56000n 0 2202.50000n 0 2202.56000n {vdd} 2207.50000n {vdd} 2207.56000n 0 2212.50000n 0
+ 2212.56000n {vdd} 2217.50000n {vdd} 2217.56000n 0 2222.50000n 0 2222.56000n {vdd} 2227.50000n {vdd}
+ 2227.56000n 0 2232.50000n 0 2232.56000n {vdd} 2237.50000n {vdd} 2237.56000n 0 2242.50000n 0
+ 2242.56000n {vdd} 2247.50000n {vdd} 2247.56000n 0 2252.50000n 0 2252.56000n {vdd} 2257.50000n {vdd}
+ 2257.56000n 0 2262.50000n 0 2262.56000n {vdd} 2267.50000n {vdd} 2267.56000n 0 2272.50000n 0
+ 2272.56000n {vdd} 2277.50000n {vdd} 2277.56000n 0 2282.50000n 0 2282.56000n {vdd} 2287.50000n {vdd}
+ 2287.56000n 0 2292.50000n 0 2292.56000n {vdd} 2297.50000n {vdd} 2297.56000n 0 2302.50000n 0
+ 2302.56000n {vdd} 2307.50000n {vdd} 2307.56000n 0 2312.50000n 0 2312.56000n {vdd} 2317.50000n {vdd}
+ 2317.56000n 0 2322.50000n 0 2322.56000n {vdd} 2327.50000n {vdd} 2327.56000n 0 2332.50000n 0
+ 2332.56000n {vdd} 2337.50000n {vdd} 2337.56000n 0 2342.50000n 0 2342.56000n {vdd} 2347.50000n {vdd}
+ 2347.56000n 0 2352.50000n 0 2352.56000n {vdd} 2357.50000n {vdd} 2357.56000n 0 2362.50000n 0
+ 2362.56000n {vdd} 2367.50000n {vdd} 2367.56000n 0 2372.50000n 0 2372.56000n {vdd} 2377.50000n {vdd}
+ 2377.56000n 0 2382.50000n 0 2382.56000n {vdd} 2387.50000n {vdd} 2387.56000n 0 2392.50000n 0
+ 2392.56000n {vdd} 2397.50000n {vdd} 2397.56000n 0 2402.50000n 0 2402.56000n {vdd} 2407.50000n {vdd}
+ 2407.56000n 0 2412.50000n 0 2412.56000n {vdd} 2417.50000n {vdd} 2417.56000n 0)
Rref refs ref 100
ven ens 0 pwl(0.00000n 0 30.00000n 0 30.06000n {vdd})
Ren ens en 1k
vhit hits 0 0
Rhit hits hit 100

* CHANNEL
xdut ref en hit ibias q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 valid ready vcn vcp vdd vss dll_tdc

* OUTPUT LOADS
* decoder flop inputs and wiring
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cq8 q8 0 5f
Cq9 q9 0 5f
Cq10 q10 0 5f
Cq11 q11 0 5f
Cq12 q12 0 5f
Cq13 q13 0 5f
Cq14 q14 0 5f
Cq15 q15 0 5f
Cq16 q16 0 5f
Cvalid valid 0 5f
Cready ready 0 5f

* CODE WORD
* observer only: bit k is latch k read at half the supply
Bcode codeword 0 V = 1*u(v(q0)-{vdd/2}) + 2*u(v(q1)-{vdd/2}) + 4*u(v(q2)-{vdd/2}) + 8*u(v(q3)-{vdd/2}) + 16*u(v(q4)-{vdd/2}) + 32*u(v(q5)-{vdd/2}) + 64*u(v(q6)-{vdd/2}) + 128*u(v(q7)-{vdd/2}) + 256*u(v(q8)-{vdd/2}) + 512*u(v(q9)-{vdd/2}) + 1024*u(v(q10)-{vdd/2}) + 2048*u(v(q11)-{vdd/2}) + 4096*u(v(q12)-{vdd/2}) + 8192*u(v(q13)-{vdd/2}) + 16384*u(v(q14)-{vdd/2}) + 32768*u(v(q15)-{vdd/2}) + 65536*u(v(q16)-{vdd/2})

* MEASURES
.meas tran sched_ten param='3.000000e-08'
.meas tran sched_gap3_start param='7.325300e-07'
.meas tran sched_gap3_end param='1.462530e-06'
.meas tran sched_gap250_start param='1.462530e-06'
.meas tran sched_gap250_end param='2.412530e-06'
.meas tran vdd_level find v(vdd) at=1n

* RESTARTS
* rises and falls of run bound the runs of the chain; the last slot of each must stay empty
.meas tran crossing_slots param='12'
.meas tran run_rise1 when v(xdut.run)={vdd/2} rise=1
.meas tran run_fall1 when v(xdut.run)={vdd/2} fall=1
.meas tran run_rise2 when v(xdut.run)={vdd/2} rise=2
.meas tran run_fall2 when v(xdut.run)={vdd/2} fall=2
.meas tran run_rise3 when v(xdut.run)={vdd/2} rise=3
.meas tran run_fall3 when v(xdut.run)={vdd/2} fall=3
.meas tran run_rise4 when v(xdut.run)={vdd/2} rise=4
.meas tran run_fall4 when v(xdut.run)={vdd/2} fall=4
.meas tran run_rise5 when v(xdut.run)={vdd/2} rise=5
.meas tran run_fall5 when v(xdut.run)={vdd/2} fall=5
.meas tran run_rise6 when v(xdut.run)={vdd/2} rise=6
.meas tran run_fall6 when v(xdut.run)={vdd/2} fall=6
.meas tran run_rise7 when v(xdut.run)={vdd/2} rise=7
.meas tran run_fall7 when v(xdut.run)={vdd/2} fall=7
.meas tran run_rise8 when v(xdut.run)={vdd/2} rise=8
.meas tran run_fall8 when v(xdut.run)={vdd/2} fall=8
.meas tran run_rise9 when v(xdut.run)={vdd/2} rise=9
.meas tran run_fall9 when v(xdut.run)={vdd/2} fall=9
.meas tran run_rise10 when v(xdut.run)={vdd/2} rise=10
.meas tran run_fall10 when v(xdut.run)={vdd/2} fall=10
.meas tran run_rise11 when v(xdut.run)={vdd/2} rise=11
.meas tran run_fall11 when v(xdut.run)={vdd/2} fall=11
.meas tran run_rise12 when v(xdut.run)={vdd/2} rise=12
.meas tran run_fall12 when v(xdut.run)={vdd/2} fall=12
.meas tran run_last find v(xdut.run) at=2411.53000n
.meas tran ready_rise1 when v(ready)={vdd/2} rise=1
.meas tran ready_fall1 when v(ready)={vdd/2} fall=1
.meas tran ready_rise2 when v(ready)={vdd/2} rise=2
.meas tran ready_fall2 when v(ready)={vdd/2} fall=2
.meas tran ready_rise3 when v(ready)={vdd/2} rise=3
.meas tran ready_fall3 when v(ready)={vdd/2} fall=3
.meas tran ready_rise4 when v(ready)={vdd/2} rise=4
.meas tran ready_fall4 when v(ready)={vdd/2} fall=4
.meas tran ready_rise5 when v(ready)={vdd/2} rise=5
.meas tran ready_fall5 when v(ready)={vdd/2} fall=5
.meas tran ready_rise6 when v(ready)={vdd/2} rise=6
.meas tran ready_fall6 when v(ready)={vdd/2} fall=6
.meas tran ready_rise7 when v(ready)={vdd/2} rise=7
.meas tran ready_fall7 when v(ready)={vdd/2} fall=7
.meas tran ready_rise8 when v(ready)={vdd/2} rise=8
.meas tran ready_fall8 when v(ready)={vdd/2} fall=8
.meas tran ready_rise9 when v(ready)={vdd/2} rise=9
.meas tran ready_fall9 when v(ready)={vdd/2} fall=9
.meas tran ready_rise10 when v(ready)={vdd/2} rise=10
.meas tran ready_fall10 when v(ready)={vdd/2} fall=10
.meas tran ready_rise11 when v(ready)={vdd/2} rise=11
.meas tran ready_fall11 when v(ready)={vdd/2} fall=11
.meas tran ready_rise12 when v(ready)={vdd/2} rise=12
.meas tran ready_fall12 when v(ready)={vdd/2} fall=12
.meas tran ready_last find v(ready) at=2411.53000n

* CHAIN DELAY
* tap 0 and tap 32 rising edges, paired by the figure script inside each run of the chain
.meas tran edge_slots param='195'
.meas tran ea1 when v(xdut.tap0)={vdd/2} rise=1
.meas tran eb1 when v(xdut.tap32)={vdd/2} rise=1
.meas tran ea2 when v(xdut.tap0)={vdd/2} rise=2
.meas tran eb2 when v(xdut.tap32)={vdd/2} rise=2
.meas tran ea3 when v(xdut.tap0)={vdd/2} rise=3
.meas tran eb3 when v(xdut.tap32)={vdd/2} rise=3
.meas tran ea4 when v(xdut.tap0)={vdd/2} rise=4
.meas tran eb4 when v(xdut.tap32)={vdd/2} rise=4
.meas tran ea5 when v(xdut.tap0)={vdd/2} rise=5
.meas tran eb5 when v(xdut.tap32)={vdd/2} rise=5
.meas tran ea6 when v(xdut.tap0)={vdd/2} rise=6
.meas tran eb6 when v(xdut.tap32)={vdd/2} rise=6
.meas tran ea7 when v(xdut.tap0)={vdd/2} rise=7
.meas tran eb7 when v(xdut.tap32)={vdd/2} rise=7
.meas tran ea8 when v(xdut.tap0)={vdd/2} rise=8
.meas tran eb8 when v(xdut.tap32)={vdd/2} rise=8
.meas tran ea9 when v(xdut.tap0)={vdd/2} rise=9
.meas tran eb9 when v(xdut.tap32)={vdd/2} rise=9
.meas tran ea10 when v(xdut.tap0)={vdd/2} rise=10
.meas tran eb10 when v(xdut.tap32)={vdd/2} rise=10
.meas tran ea11 when v(xdut.tap0)={vdd/2} rise=11
.meas tran eb11 when v(xdut.tap32)={vdd/2} rise=11
.meas tran ea12 when v(xdut.tap0)={vdd/2} rise=12
.meas tran eb12 when v(xdut.tap32)={vdd/2} rise=12
.meas tran ea13 when v(xdut.tap0)={vdd/2} rise=13
.meas tran eb13 when v(xdut.tap32)={vdd/2} rise=13
.meas tran ea14 when v(xdut.tap0)={vdd/2} rise=14
.meas tran eb14 when v(xdut.tap32)={vdd/2} rise=14
.meas tran ea15 when v(xdut.tap0)={vdd/2} rise=15
.meas tran eb15 when v(xdut.tap32)={vdd/2} rise=15
.meas tran ea16 when v(xdut.tap0)={vdd/2} rise=16
.meas tran eb16 when v(xdut.tap32)={vdd/2} rise=16
.meas tran ea17 when v(xdut.tap0)={vdd/2} rise=17
.meas tran eb17 when v(xdut.tap32)={vdd/2} rise=17
.meas tran ea18 when v(xdut.tap0)={vdd/2} rise=18
.meas tran eb18 when v(xdut.tap32)={vdd/2} rise=18
.meas tran ea19 when v(xdut.tap0)={vdd/2} rise=19
.meas tran eb19 when v(xdut.tap32)={vdd/2} rise=19
.meas tran ea20 when v(xdut.tap0)={vdd/2} rise=20
.meas tran eb20 when v(xdut.tap32)={vdd/2} rise=20
.meas tran ea21 when v(xdut.tap0)={vdd/2} rise=21
.meas tran eb21 when v(xdut.tap32)={vdd/2} rise=21
.meas tran ea22 when v(xdut.tap0)={vdd/2} rise=22
.meas tran eb22 when v(xdut.tap32)={vdd/2} rise=22
.meas tran ea23 when v(xdut.tap0)={vdd/2} rise=23
.meas tran eb23 when v(xdut.tap32)={vdd/2} rise=23
.meas tran ea24 when v(xdut.tap0)={vdd/2} rise=24
.meas tran eb24 when v(xdut.tap32)={vdd/2} rise=24
.meas tran ea25 when v(xdut.tap0)={vdd/2} rise=25
.meas tran eb25 when v(xdut.tap32)={vdd/2} rise=25
.meas tran ea26 when v(xdut.tap0)={vdd/2} rise=26
.meas tran eb26 when v(xdut.tap32)={vdd/2} rise=26
.meas tran ea27 when v(xdut.tap0)={vdd/2} rise=27
.meas tran eb27 when v(xdut.tap32)={vdd/2} rise=27
.meas tran ea28 when v(xdut.tap0)={vdd/2} rise=28
.meas tran eb28 when v(xdut.tap32)={vdd/2} rise=28
.meas tran ea29 when v(xdut.tap0)={vdd/2} rise=29
.meas tran eb29 when v(xdut.tap32)={vdd/2} rise=29
.meas tran ea30 when v(xdut.tap0)={vdd/2} rise=30
.meas tran eb30 when v(xdut.tap32)={vdd/2} rise=30
.meas tran ea31 when v(xdut.tap0)={vdd/2} rise=31
.meas tran eb31 when v(xdut.tap32)={vdd/2} rise=31
.meas tran ea32 when v(xdut.tap0)={vdd/2} rise=32
.meas tran eb32 when v(xdut.tap32)={vdd/2} rise=32
.meas tran ea33 when v(xdut.tap0)={vdd/2} rise=33
.meas tran eb33 when v(xdut.tap32)={vdd/2} rise=33
.meas tran ea34 when v(xdut.tap0)={vdd/2} rise=34
.meas tran eb34 when v(xdut.tap32)={vdd/2} rise=34
.meas tran ea35 when v(xdut.tap0)={vdd/2} rise=35
.meas tran eb35 when v(xdut.tap32)={vdd/2} rise=35
.meas tran ea36 when v(xdut.tap0)={vdd/2} rise=36
.meas tran eb36 when v(xdut.tap32)={vdd/2} rise=36
.meas tran ea37 when v(xdut.tap0)={vdd/2} rise=37
.meas tran eb37 when v(xdut.tap32)={vdd/2} rise=37
.meas tran ea38 when v(xdut.tap0)={vdd/2} rise=38
.meas tran eb38 when v(xdut.tap32)={vdd/2} rise=38
.meas tran ea39 when v(xdut.tap0)={vdd/2} rise=39
.meas tran eb39 when v(xdut.tap32)={vdd/2} rise=39
.meas tran ea40 when v(xdut.tap0)={vdd/2} rise=40
.meas tran eb40 when v(xdut.tap32)={vdd/2} rise=40
.meas tran ea41 when v(xdut.tap0)={vdd/2} rise=41
.meas tran eb41 when v(xdut.tap32)={vdd/2} rise=41
.meas tran ea42 when v(xdut.tap0)={vdd/2} rise=42
.meas tran eb42 when v(xdut.tap32)={vdd/2} rise=42
.meas tran ea43 when v(xdut.tap0)={vdd/2} rise=43
.meas tran eb43 when v(xdut.tap32)={vdd/2} rise=43
.meas tran ea44 when v(xdut.tap0)={vdd/2} rise=44
.meas tran eb44 when v(xdut.tap32)={vdd/2} rise=44
.meas tran ea45 when v(xdut.tap0)={vdd/2} rise=45
.meas tran eb45 when v(xdut.tap32)={vdd/2} rise=45
.meas tran ea46 when v(xdut.tap0)={vdd/2} rise=46
.meas tran eb46 when v(xdut.tap32)={vdd/2} rise=46
.meas tran ea47 when v(xdut.tap0)={vdd/2} rise=47
.meas tran eb47 when v(xdut.tap32)={vdd/2} rise=47
.meas tran ea48 when v(xdut.tap0)={vdd/2} rise=48
.meas tran eb48 when v(xdut.tap32)={vdd/2} rise=48
.meas tran ea49 when v(xdut.tap0)={vdd/2} rise=49
.meas tran eb49 when v(xdut.tap32)={vdd/2} rise=49
.meas tran ea50 when v(xdut.tap0)={vdd/2} rise=50
.meas tran eb50 when v(xdut.tap32)={vdd/2} rise=50
.meas tran ea51 when v(xdut.tap0)={vdd/2} rise=51
.meas tran eb51 when v(xdut.tap32)={vdd/2} rise=51
.meas tran ea52 when v(xdut.tap0)={vdd/2} rise=52
.meas tran eb52 when v(xdut.tap32)={vdd/2} rise=52
.meas tran ea53 when v(xdut.tap0)={vdd/2} rise=53
.meas tran eb53 when v(xdut.tap32)={vdd/2} rise=53
.meas tran ea54 when v(xdut.tap0)={vdd/2} rise=54
.meas tran eb54 when v(xdut.tap32)={vdd/2} rise=54
.meas tran ea55 when v(xdut.tap0)={vdd/2} rise=55
.meas tran eb55 when v(xdut.tap32)={vdd/2} rise=55
.meas tran ea56 when v(xdut.tap0)={vdd/2} rise=56
.meas tran eb56 when v(xdut.tap32)={vdd/2} rise=56
.meas tran ea57 when v(xdut.tap0)={vdd/2} rise=57
.meas tran eb57 when v(xdut.tap32)={vdd/2} rise=57
.meas tran ea58 when v(xdut.tap0)={vdd/2} rise=58
.meas tran eb58 when v(xdut.tap32)={vdd/2} rise=58
.meas tran ea59 when v(xdut.tap0)={vdd/2} rise=59
.meas tran eb59 when v(xdut.tap32)={vdd/2} rise=59
.meas tran ea60 when v(xdut.tap0)={vdd/2} rise=60
.meas tran eb60 when v(xdut.tap32)={vdd/2} rise=60
.meas tran ea61 when v(xdut.tap0)={vdd/2} rise=61
.meas tran eb61 when v(xdut.tap32)={vdd/2} rise=61
.meas tran ea62 when v(xdut.tap0)={vdd/2} rise=62
.meas tran eb62 when v(xdut.tap32)={vdd/2} rise=62
.meas tran ea63 when v(xdut.tap0)={vdd/2} rise=63
.meas tran eb63 when v(xdut.tap32)={vdd/2} rise=63
.meas tran ea64 when v(xdut.tap0)={vdd/2} rise=64
.meas tran eb64 when v(xdut.tap32)={vdd/2} rise=64
.meas tran ea65 when v(xdut.tap0)={vdd/2} rise=65
.meas tran eb65 when v(xdut.tap32)={vdd/2} rise=65
.meas tran ea66 when v(xdut.tap0)={vdd/2} rise=66
.meas tran eb66 when v(xdut.tap32)={vdd/2} rise=66
.meas tran ea67 when v(xdut.tap0)={vdd/2} rise=67
.meas tran eb67 when v(xdut.tap32)={vdd/2} rise=67
.meas tran ea68 when v(xdut.tap0)={vdd/2} rise=68
.meas tran eb68 when v(xdut.tap32)={vdd/2} rise=68
.meas tran ea69 when v(xdut.tap0)={vdd/2} rise=69
.meas tran eb69 when v(xdut.tap32)={vdd/2} rise=69
.meas tran ea70 when v(xdut.tap0)={vdd/2} rise=70
.meas tran eb70 when v(xdut.tap32)={vdd/2} rise=70
.meas tran ea71 when v(xdut.tap0)={vdd/2} rise=71
.meas tran eb71 when v(xdut.tap32)={vdd/2} rise=71
.meas tran ea72 when v(xdut.tap0)={vdd/2} rise=72
.meas tran eb72 when v(xdut.tap32)={vdd/2} rise=72
.meas tran ea73 when v(xdut.tap0)={vdd/2} rise=73
.meas tran eb73 when v(xdut.tap32)={vdd/2} rise=73
.meas tran ea74 when v(xdut.tap0)={vdd/2} rise=74
.meas tran eb74 when v(xdut.tap32)={vdd/2} rise=74
.meas tran ea75 when v(xdut.tap0)={vdd/2} rise=75
.meas tran eb75 when v(xdut.tap32)={vdd/2} rise=75
.meas tran ea76 when v(xdut.tap0)={vdd/2} rise=76
.meas tran eb76 when v(xdut.tap32)={vdd/2} rise=76
.meas tran ea77 when v(xdut.tap0)={vdd/2} rise=77
.meas tran eb77 when v(xdut.tap32)={vdd/2} rise=77
.meas tran ea78 when v(xdut.tap0)={vdd/2} rise=78
.meas tran eb78 when v(xdut.tap32)={vdd/2} rise=78
.meas tran ea79 when v(xdut.tap0)={vdd/2} rise=79
.meas tran eb79 when v(xdut.tap32)={vdd/2} rise=79
.meas tran ea80 when v(xdut.tap0)={vdd/2} rise=80
.meas tran eb80 when v(xdut.tap32)={vdd/2} rise=80
.meas tran ea81 when v(xdut.tap0)={vdd/2} rise=81
.meas tran eb81 when v(xdut.tap32)={vdd/2} rise=81
.meas tran ea82 when v(xdut.tap0)={vdd/2} rise=82
.meas tran eb82 when v(xdut.tap32)={vdd/2} rise=82
.meas tran ea83 when v(xdut.tap0)={vdd/2} rise=83
.meas tran eb83 when v(xdut.tap32)={vdd/2} rise=83
.meas tran ea84 when v(xdut.tap0)={vdd/2} rise=84
.meas tran eb84 when v(xdut.tap32)={vdd/2} rise=84
.meas tran ea85 when v(xdut.tap0)={vdd/2} rise=85
.meas tran eb85 when v(xdut.tap32)={vdd/2} rise=85
.meas tran ea86 when v(xdut.tap0)={vdd/2} rise=86
.meas tran eb86 when v(xdut.tap32)={vdd/2} rise=86
.meas tran ea87 when v(xdut.tap0)={vdd/2} rise=87
.meas tran eb87 when v(xdut.tap32)={vdd/2} rise=87
.meas tran ea88 when v(xdut.tap0)={vdd/2} rise=88
.meas tran eb88 when v(xdut.tap32)={vdd/2} rise=88
.meas tran ea89 when v(xdut.tap0)={vdd/2} rise=89
.meas tran eb89 when v(xdut.tap32)={vdd/2} rise=89
.meas tran ea90 when v(xdut.tap0)={vdd/2} rise=90
.meas tran eb90 when v(xdut.tap32)={vdd/2} rise=90
.meas tran ea91 when v(xdut.tap0)={vdd/2} rise=91
.meas tran eb91 when v(xdut.tap32)={vdd/2} rise=91
.meas tran ea92 when v(xdut.tap0)={vdd/2} rise=92
.meas tran eb92 when v(xdut.tap32)={vdd/2} rise=92
.meas tran ea93 when v(xdut.tap0)={vdd/2} rise=93
.meas tran eb93 when v(xdut.tap32)={vdd/2} rise=93
.meas tran ea94 when v(xdut.tap0)={vdd/2} rise=94
.meas tran eb94 when v(xdut.tap32)={vdd/2} rise=94
.meas tran ea95 when v(xdut.tap0)={vdd/2} rise=95
.meas tran eb95 when v(xdut.tap32)={vdd/2} rise=95
.meas tran ea96 when v(xdut.tap0)={vdd/2} rise=96
.meas tran eb96 when v(xdut.tap32)={vdd/2} rise=96
.meas tran ea97 when v(xdut.tap0)={vdd/2} rise=97
.meas tran eb97 when v(xdut.tap32)={vdd/2} rise=97
.meas tran ea98 when v(xdut.tap0)={vdd/2} rise=98
.meas tran eb98 when v(xdut.tap32)={vdd/2} rise=98
.meas tran ea99 when v(xdut.tap0)={vdd/2} rise=99
.meas tran eb99 when v(xdut.tap32)={vdd/2} rise=99
.meas tran ea100 when v(xdut.tap0)={vdd/2} rise=100
.meas tran eb100 when v(xdut.tap32)={vdd/2} rise=100
.meas tran ea101 when v(xdut.tap0)={vdd/2} rise=101
.meas tran eb101 when v(xdut.tap32)={vdd/2} rise=101
.meas tran ea102 when v(xdut.tap0)={vdd/2} rise=102
.meas tran eb102 when v(xdut.tap32)={vdd/2} rise=102
.meas tran ea103 when v(xdut.tap0)={vdd/2} rise=103
.meas tran eb103 when v(xdut.tap32)={vdd/2} rise=103
.meas tran ea104 when v(xdut.tap0)={vdd/2} rise=104
.meas tran eb104 when v(xdut.tap32)={vdd/2} rise=104
.meas tran ea105 when v(xdut.tap0)={vdd/2} rise=105
.meas tran eb105 when v(xdut.tap32)={vdd/2} rise=105
.meas tran ea106 when v(xdut.tap0)={vdd/2} rise=106
.meas tran eb106 when v(xdut.tap32)={vdd/2} rise=106
.meas tran ea107 when v(xdut.tap0)={vdd/2} rise=107
.meas tran eb107 when v(xdut.tap32)={vdd/2} rise=107
.meas tran ea108 when v(xdut.tap0)={vdd/2} rise=108
.meas tran eb108 when v(xdut.tap32)={vdd/2} rise=108
.meas tran ea109 when v(xdut.tap0)={vdd/2} rise=109
.meas tran eb109 when v(xdut.tap32)={vdd/2} rise=109
.meas tran ea110 when v(xdut.tap0)={vdd/2} rise=110
.meas tran eb110 when v(xdut.tap32)={vdd/2} rise=110
.meas tran ea111 when v(xdut.tap0)={vdd/2} rise=111
.meas tran eb111 when v(xdut.tap32)={vdd/2} rise=111
.meas tran ea112 when v(xdut.tap0)={vdd/2} rise=112
.meas tran eb112 when v(xdut.tap32)={vdd/2} rise=112
.meas tran ea113 when v(xdut.tap0)={vdd/2} rise=113
.meas tran eb113 when v(xdut.tap32)={vdd/2} rise=113
.meas tran ea114 when v(xdut.tap0)={vdd/2} rise=114
.meas tran eb114 when v(xdut.tap32)={vdd/2} rise=114
.meas tran ea115 when v(xdut.tap0)={vdd/2} rise=115
.meas tran eb115 when v(xdut.tap32)={vdd/2} rise=115
.meas tran ea116 when v(xdut.tap0)={vdd/2} rise=116
.meas tran eb116 when v(xdut.tap32)={vdd/2} rise=116
.meas tran ea117 when v(xdut.tap0)={vdd/2} rise=117
.meas tran eb117 when v(xdut.tap32)={vdd/2} rise=117
.meas tran ea118 when v(xdut.tap0)={vdd/2} rise=118
.meas tran eb118 when v(xdut.tap32)={vdd/2} rise=118
.meas tran ea119 when v(xdut.tap0)={vdd/2} rise=119
.meas tran eb119 when v(xdut.tap32)={vdd/2} rise=119
.meas tran ea120 when v(xdut.tap0)={vdd/2} rise=120
.meas tran eb120 when v(xdut.tap32)={vdd/2} rise=120
.meas tran ea121 when v(xdut.tap0)={vdd/2} rise=121
.meas tran eb121 when v(xdut.tap32)={vdd/2} rise=121
.meas tran ea122 when v(xdut.tap0)={vdd/2} rise=122
.meas tran eb122 when v(xdut.tap32)={vdd/2} rise=122
.meas tran ea123 when v(xdut.tap0)={vdd/2} rise=123
.meas tran eb123 when v(xdut.tap32)={vdd/2} rise=123
.meas tran ea124 when v(xdut.tap0)={vdd/2} rise=124
.meas tran eb124 when v(xdut.tap32)={vdd/2} rise=124
.meas tran ea125 when v(xdut.tap0)={vdd/2} rise=125
.meas tran eb125 when v(xdut.tap32)={vdd/2} rise=125
.meas tran ea126 when v(xdut.tap0)={vdd/2} rise=126
.meas tran eb126 when v(xdut.tap32)={vdd/2} rise=126
.meas tran ea127 when v(xdut.tap0)={vdd/2} rise=127
.meas tran eb127 when v(xdut.tap32)={vdd/2} rise=127
.meas tran ea128 when v(xdut.tap0)={vdd/2} rise=128
.meas tran eb128 when v(xdut.tap32)={vdd/2} rise=128
.meas tran ea129 when v(xdut.tap0)={vdd/2} rise=129
.meas tran eb129 when v(xdut.tap32)={vdd/2} rise=129
.meas tran ea130 when v(xdut.tap0)={vdd/2} rise=130
.meas tran eb130 when v(xdut.tap32)={vdd/2} rise=130
.meas tran ea131 when v(xdut.tap0)={vdd/2} rise=131
.meas tran eb131 when v(xdut.tap32)={vdd/2} rise=131
.meas tran ea132 when v(xdut.tap0)={vdd/2} rise=132
.meas tran eb132 when v(xdut.tap32)={vdd/2} rise=132
.meas tran ea133 when v(xdut.tap0)={vdd/2} rise=133
.meas tran eb133 when v(xdut.tap32)={vdd/2} rise=133
.meas tran ea134 when v(xdut.tap0)={vdd/2} rise=134
.meas tran eb134 when v(xdut.tap32)={vdd/2} rise=134
.meas tran ea135 when v(xdut.tap0)={vdd/2} rise=135
.meas tran eb135 when v(xdut.tap32)={vdd/2} rise=135
.meas tran ea136 when v(xdut.tap0)={vdd/2} rise=136
.meas tran eb136 when v(xdut.tap32)={vdd/2} rise=136
.meas tran ea137 when v(xdut.tap0)={vdd/2} rise=137
.meas tran eb137 when v(xdut.tap32)={vdd/2} rise=137
.meas tran ea138 when v(xdut.tap0)={vdd/2} rise=138
.meas tran eb138 when v(xdut.tap32)={vdd/2} rise=138
.meas tran ea139 when v(xdut.tap0)={vdd/2} rise=139
.meas tran eb139 when v(xdut.tap32)={vdd/2} rise=139
.meas tran ea140 when v(xdut.tap0)={vdd/2} rise=140
.meas tran eb140 when v(xdut.tap32)={vdd/2} rise=140
.meas tran ea141 when v(xdut.tap0)={vdd/2} rise=141
.meas tran eb141 when v(xdut.tap32)={vdd/2} rise=141
.meas tran ea142 when v(xdut.tap0)={vdd/2} rise=142
.meas tran eb142 when v(xdut.tap32)={vdd/2} rise=142
.meas tran ea143 when v(xdut.tap0)={vdd/2} rise=143
.meas tran eb143 when v(xdut.tap32)={vdd/2} rise=143
.meas tran ea144 when v(xdut.tap0)={vdd/2} rise=144
.meas tran eb144 when v(xdut.tap32)={vdd/2} rise=144
.meas tran ea145 when v(xdut.tap0)={vdd/2} rise=145
.meas tran eb145 when v(xdut.tap32)={vdd/2} rise=145
.meas tran ea146 when v(xdut.tap0)={vdd/2} rise=146
.meas tran eb146 when v(xdut.tap32)={vdd/2} rise=146
.meas tran ea147 when v(xdut.tap0)={vdd/2} rise=147
.meas tran eb147 when v(xdut.tap32)={vdd/2} rise=147
.meas tran ea148 when v(xdut.tap0)={vdd/2} rise=148
.meas tran eb148 when v(xdut.tap32)={vdd/2} rise=148
.meas tran ea149 when v(xdut.tap0)={vdd/2} rise=149
.meas tran eb149 when v(xdut.tap32)={vdd/2} rise=149
.meas tran ea150 when v(xdut.tap0)={vdd/2} rise=150
.meas tran eb150 when v(xdut.tap32)={vdd/2} rise=150
.meas tran ea151 when v(xdut.tap0)={vdd/2} rise=151
.meas tran eb151 when v(xdut.tap32)={vdd/2} rise=151
.meas tran ea152 when v(xdut.tap0)={vdd/2} rise=152
.meas tran eb152 when v(xdut.tap32)={vdd/2} rise=152
.meas tran ea153 when v(xdut.tap0)={vdd/2} rise=153
.meas tran eb153 when v(xdut.tap32)={vdd/2} rise=153
.meas tran ea154 when v(xdut.tap0)={vdd/2} rise=154
.meas tran eb154 when v(xdut.tap32)={vdd/2} rise=154
.meas tran ea155 when v(xdut.tap0)={vdd/2} rise=155
.meas tran eb155 when v(xdut.tap32)={vdd/2} rise=155
.meas tran ea156 when v(xdut.tap0)={vdd/2} rise=156
.meas tran eb156 when v(xdut.tap32)={vdd/2} rise=156
.meas tran ea157 when v(xdut.tap0)={vdd/2} rise=157
.meas tran eb157 when v(xdut.tap32)={vdd/2} rise=157
.meas tran ea158 when v(xdut.tap0)={vdd/2} rise=158
.meas tran eb158 when v(xdut.tap32)={vdd/2} rise=158
.meas tran ea159 when v(xdut.tap0)={vdd/2} rise=159
.meas tran eb159 when v(xdut.tap32)={vdd/2} rise=159
.meas tran ea160 when v(xdut.tap0)={vdd/2} rise=160
.meas tran eb160 when v(xdut.tap32)={vdd/2} rise=160
.meas tran ea161 when v(xdut.tap0)={vdd/2} rise=161
.meas tran eb161 when v(xdut.tap32)={vdd/2} rise=161
.meas tran ea162 when v(xdut.tap0)={vdd/2} rise=162
.meas tran eb162 when v(xdut.tap32)={vdd/2} rise=162
.meas tran ea163 when v(xdut.tap0)={vdd/2} rise=163
.meas tran eb163 when v(xdut.tap32)={vdd/2} rise=163
.meas tran ea164 when v(xdut.tap0)={vdd/2} rise=164
.meas tran eb164 when v(xdut.tap32)={vdd/2} rise=164
.meas tran ea165 when v(xdut.tap0)={vdd/2} rise=165
.meas tran eb165 when v(xdut.tap32)={vdd/2} rise=165
.meas tran ea166 when v(xdut.tap0)={vdd/2} rise=166
.meas tran eb166 when v(xdut.tap32)={vdd/2} rise=166
.meas tran ea167 when v(xdut.tap0)={vdd/2} rise=167
.meas tran eb167 when v(xdut.tap32)={vdd/2} rise=167
.meas tran ea168 when v(xdut.tap0)={vdd/2} rise=168
.meas tran eb168 when v(xdut.tap32)={vdd/2} rise=168
.meas tran ea169 when v(xdut.tap0)={vdd/2} rise=169
.meas tran eb169 when v(xdut.tap32)={vdd/2} rise=169
.meas tran ea170 when v(xdut.tap0)={vdd/2} rise=170
.meas tran eb170 when v(xdut.tap32)={vdd/2} rise=170
.meas tran ea171 when v(xdut.tap0)={vdd/2} rise=171
.meas tran eb171 when v(xdut.tap32)={vdd/2} rise=171
.meas tran ea172 when v(xdut.tap0)={vdd/2} rise=172
.meas tran eb172 when v(xdut.tap32)={vdd/2} rise=172
.meas tran ea173 when v(xdut.tap0)={vdd/2} rise=173
.meas tran eb173 when v(xdut.tap32)={vdd/2} rise=173
.meas tran ea174 when v(xdut.tap0)={vdd/2} rise=174
.meas tran eb174 when v(xdut.tap32)={vdd/2} rise=174
.meas tran ea175 when v(xdut.tap0)={vdd/2} rise=175
.meas tran eb175 when v(xdut.tap32)={vdd/2} rise=175
.meas tran ea176 when v(xdut.tap0)={vdd/2} rise=176
.meas tran eb176 when v(xdut.tap32)={vdd/2} rise=176
.meas tran ea177 when v(xdut.tap0)={vdd/2} rise=177
.meas tran eb177 when v(xdut.tap32)={vdd/2} rise=177
.meas tran ea178 when v(xdut.tap0)={vdd/2} rise=178
.meas tran eb178 when v(xdut.tap32)={vdd/2} rise=178
.meas tran ea179 when v(xdut.tap0)={vdd/2} rise=179
.meas tran eb179 when v(xdut.tap32)={vdd/2} rise=179
.meas tran ea180 when v(xdut.tap0)={vdd/2} rise=180
.meas tran eb180 when v(xdut.tap32)={vdd/2} rise=180
.meas tran ea181 when v(xdut.tap0)={vdd/2} rise=181
.meas tran eb181 when v(xdut.tap32)={vdd/2} rise=181
.meas tran ea182 when v(xdut.tap0)={vdd/2} rise=182
.meas tran eb182 when v(xdut.tap32)={vdd/2} rise=182
.meas tran ea183 when v(xdut.tap0)={vdd/2} rise=183
.meas tran eb183 when v(xdut.tap32)={vdd/2} rise=183
.meas tran ea184 when v(xdut.tap0)={vdd/2} rise=184
.meas tran eb184 when v(xdut.tap32)={vdd/2} rise=184
.meas tran ea185 when v(xdut.tap0)={vdd/2} rise=185
.meas tran eb185 when v(xdut.tap32)={vdd/2} rise=185
.meas tran ea186 when v(xdut.tap0)={vdd/2} rise=186
.meas tran eb186 when v(xdut.tap32)={vdd/2} rise=186
.meas tran ea187 when v(xdut.tap0)={vdd/2} rise=187
.meas tran eb187 when v(xdut.tap32)={vdd/2} rise=187
.meas tran ea188 when v(xdut.tap0)={vdd/2} rise=188
.meas tran eb188 when v(xdut.tap32)={vdd/2} rise=188
.meas tran ea189 when v(xdut.tap0)={vdd/2} rise=189
.meas tran eb189 when v(xdut.tap32)={vdd/2} rise=189
.meas tran ea190 when v(xdut.tap0)={vdd/2} rise=190
.meas tran eb190 when v(xdut.tap32)={vdd/2} rise=190
.meas tran ea191 when v(xdut.tap0)={vdd/2} rise=191
.meas tran eb191 when v(xdut.tap32)={vdd/2} rise=191
.meas tran ea192 when v(xdut.tap0)={vdd/2} rise=192
.meas tran eb192 when v(xdut.tap32)={vdd/2} rise=192
.meas tran ea193 when v(xdut.tap0)={vdd/2} rise=193
.meas tran eb193 when v(xdut.tap32)={vdd/2} rise=193
.meas tran ea194 when v(xdut.tap0)={vdd/2} rise=194
.meas tran eb194 when v(xdut.tap32)={vdd/2} rise=194
.meas tran ea195 when v(xdut.tap0)={vdd/2} rise=195
.meas tran eb195 when v(xdut.tap32)={vdd/2} rise=195

.options klu
.tran 50p 2412.53000n

.save v(vdd) v(ref) v(vcn) v(vcp) v(ready) v(xdut.run) v(xdut.tap0) v(xdut.tap32)
.end
