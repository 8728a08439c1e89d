magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797494859
<< nwell >>
rect -48 350 2544 1162
<< nmos >>
rect 92 1224 118 1314
rect 194 1224 220 1314
rect 296 1224 322 1314
rect 834 1224 860 1284
rect 936 1224 962 1284
rect 1140 1224 1166 1314
rect 1242 1224 1268 1314
rect 1344 1224 1370 1359
rect 1480 1346 1682 1372
rect 1800 1224 1826 1359
rect 1886 1224 1912 1314
rect 1988 1224 2014 1314
rect 2074 1224 2100 1359
rect 2278 1224 2304 1284
rect 2380 1224 2406 1284
rect 194 228 220 288
rect 296 228 322 288
rect 834 228 860 288
rect 936 228 962 288
rect 1140 198 1166 288
rect 1242 198 1268 288
rect 1344 153 1370 288
rect 1480 140 1682 166
rect 1800 153 1826 288
rect 1886 198 1912 288
rect 1988 198 2014 288
rect 2074 153 2100 288
rect 2278 228 2304 288
rect 2380 228 2406 288
<< pmos >>
rect 92 852 118 972
rect 194 852 220 972
rect 296 852 322 932
rect 500 852 526 912
rect 602 852 628 912
rect 194 580 220 660
rect 296 580 322 660
rect 500 600 526 660
rect 602 600 628 660
<< ndiff >>
rect 1480 1426 1682 1440
rect 24 1270 92 1314
rect 24 1238 38 1270
rect 70 1238 92 1270
rect 24 1224 92 1238
rect 118 1270 194 1314
rect 118 1238 140 1270
rect 172 1238 194 1270
rect 118 1224 194 1238
rect 220 1270 296 1314
rect 220 1238 242 1270
rect 274 1238 296 1270
rect 220 1224 296 1238
rect 322 1270 390 1314
rect 322 1238 344 1270
rect 376 1238 390 1270
rect 322 1224 390 1238
rect 1480 1394 1494 1426
rect 1526 1394 1562 1426
rect 1594 1394 1630 1426
rect 1662 1394 1682 1426
rect 1480 1372 1682 1394
rect 1282 1314 1344 1359
rect 766 1270 834 1284
rect 766 1238 780 1270
rect 812 1238 834 1270
rect 766 1224 834 1238
rect 860 1270 936 1284
rect 860 1238 882 1270
rect 914 1238 936 1270
rect 860 1224 936 1238
rect 962 1270 1030 1284
rect 962 1238 984 1270
rect 1016 1238 1030 1270
rect 962 1224 1030 1238
rect 1072 1270 1140 1314
rect 1072 1238 1086 1270
rect 1118 1238 1140 1270
rect 1072 1224 1140 1238
rect 1166 1270 1242 1314
rect 1166 1238 1188 1270
rect 1220 1238 1242 1270
rect 1166 1224 1242 1238
rect 1268 1270 1344 1314
rect 1268 1238 1290 1270
rect 1322 1238 1344 1270
rect 1268 1224 1344 1238
rect 1370 1332 1416 1359
rect 1370 1270 1438 1332
rect 1480 1324 1682 1346
rect 1480 1292 1494 1324
rect 1526 1292 1562 1324
rect 1594 1292 1630 1324
rect 1662 1292 1682 1324
rect 1480 1278 1682 1292
rect 1370 1238 1392 1270
rect 1424 1238 1438 1270
rect 1370 1224 1438 1238
rect 1732 1270 1800 1359
rect 1732 1238 1746 1270
rect 1778 1238 1800 1270
rect 1732 1224 1800 1238
rect 1826 1314 1872 1359
rect 2028 1314 2074 1359
rect 1826 1224 1886 1314
rect 1912 1270 1988 1314
rect 1912 1238 1934 1270
rect 1966 1238 1988 1270
rect 1912 1224 1988 1238
rect 2014 1224 2074 1314
rect 2100 1270 2168 1359
rect 2100 1238 2122 1270
rect 2154 1238 2168 1270
rect 2100 1224 2168 1238
rect 2210 1270 2278 1284
rect 2210 1238 2224 1270
rect 2256 1238 2278 1270
rect 2210 1224 2278 1238
rect 2304 1270 2380 1284
rect 2304 1238 2326 1270
rect 2358 1238 2380 1270
rect 2304 1224 2380 1238
rect 2406 1270 2474 1284
rect 2406 1238 2428 1270
rect 2460 1238 2474 1270
rect 2406 1224 2474 1238
rect 126 274 194 288
rect 126 242 140 274
rect 172 242 194 274
rect 126 228 194 242
rect 220 274 296 288
rect 220 242 242 274
rect 274 242 296 274
rect 220 228 296 242
rect 322 274 390 288
rect 322 242 344 274
rect 376 242 390 274
rect 322 228 390 242
rect 766 274 834 288
rect 766 242 780 274
rect 812 242 834 274
rect 766 228 834 242
rect 860 274 936 288
rect 860 242 882 274
rect 914 242 936 274
rect 860 228 936 242
rect 962 274 1030 288
rect 962 242 984 274
rect 1016 242 1030 274
rect 962 228 1030 242
rect 1072 274 1140 288
rect 1072 242 1086 274
rect 1118 242 1140 274
rect 1072 198 1140 242
rect 1166 274 1242 288
rect 1166 242 1188 274
rect 1220 242 1242 274
rect 1166 198 1242 242
rect 1268 274 1344 288
rect 1268 242 1290 274
rect 1322 242 1344 274
rect 1268 198 1344 242
rect 1282 153 1344 198
rect 1370 274 1438 288
rect 1370 242 1392 274
rect 1424 242 1438 274
rect 1370 180 1438 242
rect 1732 274 1800 288
rect 1732 242 1746 274
rect 1778 242 1800 274
rect 1480 220 1682 234
rect 1480 188 1494 220
rect 1526 188 1562 220
rect 1594 188 1630 220
rect 1662 188 1682 220
rect 1370 153 1416 180
rect 1480 166 1682 188
rect 1732 153 1800 242
rect 1826 198 1886 288
rect 1912 274 1988 288
rect 1912 242 1934 274
rect 1966 242 1988 274
rect 1912 198 1988 242
rect 2014 198 2074 288
rect 1826 153 1872 198
rect 2028 153 2074 198
rect 2100 274 2168 288
rect 2100 242 2122 274
rect 2154 242 2168 274
rect 2100 153 2168 242
rect 2210 274 2278 288
rect 2210 242 2224 274
rect 2256 242 2278 274
rect 2210 228 2278 242
rect 2304 274 2380 288
rect 2304 242 2326 274
rect 2358 242 2380 274
rect 2304 228 2380 242
rect 2406 274 2474 288
rect 2406 242 2428 274
rect 2460 242 2474 274
rect 2406 228 2474 242
rect 1480 118 1682 140
rect 1480 86 1494 118
rect 1526 86 1562 118
rect 1594 86 1630 118
rect 1662 86 1682 118
rect 1480 72 1682 86
<< pdiff >>
rect 24 898 92 972
rect 24 866 38 898
rect 70 866 92 898
rect 24 852 92 866
rect 118 852 194 972
rect 220 932 282 972
rect 220 898 296 932
rect 220 866 242 898
rect 274 866 296 898
rect 220 852 296 866
rect 322 898 390 932
rect 322 866 344 898
rect 376 866 390 898
rect 322 852 390 866
rect 432 898 500 912
rect 432 866 446 898
rect 478 866 500 898
rect 432 852 500 866
rect 526 898 602 912
rect 526 866 548 898
rect 580 866 602 898
rect 526 852 602 866
rect 628 898 696 912
rect 628 866 650 898
rect 682 866 696 898
rect 628 852 696 866
rect 126 646 194 660
rect 126 614 140 646
rect 172 614 194 646
rect 126 580 194 614
rect 220 580 296 660
rect 322 646 390 660
rect 322 614 344 646
rect 376 614 390 646
rect 322 580 390 614
rect 432 646 500 660
rect 432 614 446 646
rect 478 614 500 646
rect 432 600 500 614
rect 526 646 602 660
rect 526 614 548 646
rect 580 614 602 646
rect 526 600 602 614
rect 628 646 696 660
rect 628 614 650 646
rect 682 614 696 646
rect 628 600 696 614
<< ndiffc >>
rect 38 1238 70 1270
rect 140 1238 172 1270
rect 242 1238 274 1270
rect 344 1238 376 1270
rect 1494 1394 1526 1426
rect 1562 1394 1594 1426
rect 1630 1394 1662 1426
rect 780 1238 812 1270
rect 882 1238 914 1270
rect 984 1238 1016 1270
rect 1086 1238 1118 1270
rect 1188 1238 1220 1270
rect 1290 1238 1322 1270
rect 1494 1292 1526 1324
rect 1562 1292 1594 1324
rect 1630 1292 1662 1324
rect 1392 1238 1424 1270
rect 1746 1238 1778 1270
rect 1934 1238 1966 1270
rect 2122 1238 2154 1270
rect 2224 1238 2256 1270
rect 2326 1238 2358 1270
rect 2428 1238 2460 1270
rect 140 242 172 274
rect 242 242 274 274
rect 344 242 376 274
rect 780 242 812 274
rect 882 242 914 274
rect 984 242 1016 274
rect 1086 242 1118 274
rect 1188 242 1220 274
rect 1290 242 1322 274
rect 1392 242 1424 274
rect 1746 242 1778 274
rect 1494 188 1526 220
rect 1562 188 1594 220
rect 1630 188 1662 220
rect 1934 242 1966 274
rect 2122 242 2154 274
rect 2224 242 2256 274
rect 2326 242 2358 274
rect 2428 242 2460 274
rect 1494 86 1526 118
rect 1562 86 1594 118
rect 1630 86 1662 118
<< pdiffc >>
rect 38 866 70 898
rect 242 866 274 898
rect 344 866 376 898
rect 446 866 478 898
rect 548 866 580 898
rect 650 866 682 898
rect 140 614 172 646
rect 344 614 376 646
rect 446 614 478 646
rect 548 614 580 646
rect 650 614 682 646
<< psubdiff >>
rect 0 1528 2496 1542
rect 0 1496 32 1528
rect 64 1496 128 1528
rect 160 1496 224 1528
rect 256 1496 320 1528
rect 352 1496 416 1528
rect 448 1496 512 1528
rect 544 1496 608 1528
rect 640 1496 704 1528
rect 736 1496 800 1528
rect 832 1496 896 1528
rect 928 1496 992 1528
rect 1024 1496 1088 1528
rect 1120 1496 1184 1528
rect 1216 1496 1280 1528
rect 1312 1496 1376 1528
rect 1408 1496 1472 1528
rect 1504 1496 1568 1528
rect 1600 1496 1664 1528
rect 1696 1496 1760 1528
rect 1792 1496 1856 1528
rect 1888 1496 1952 1528
rect 1984 1496 2048 1528
rect 2080 1496 2144 1528
rect 2176 1496 2240 1528
rect 2272 1496 2336 1528
rect 2368 1496 2432 1528
rect 2464 1496 2496 1528
rect 0 1482 2496 1496
rect 0 16 2496 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2496 16
rect 0 -30 2496 -16
<< nsubdiff >>
rect 0 772 2496 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2496 772
rect 0 726 2496 740
<< psubdiffcont >>
rect 32 1496 64 1528
rect 128 1496 160 1528
rect 224 1496 256 1528
rect 320 1496 352 1528
rect 416 1496 448 1528
rect 512 1496 544 1528
rect 608 1496 640 1528
rect 704 1496 736 1528
rect 800 1496 832 1528
rect 896 1496 928 1528
rect 992 1496 1024 1528
rect 1088 1496 1120 1528
rect 1184 1496 1216 1528
rect 1280 1496 1312 1528
rect 1376 1496 1408 1528
rect 1472 1496 1504 1528
rect 1568 1496 1600 1528
rect 1664 1496 1696 1528
rect 1760 1496 1792 1528
rect 1856 1496 1888 1528
rect 1952 1496 1984 1528
rect 2048 1496 2080 1528
rect 2144 1496 2176 1528
rect 2240 1496 2272 1528
rect 2336 1496 2368 1528
rect 2432 1496 2464 1528
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
rect 1568 -16 1600 16
rect 1664 -16 1696 16
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
rect 2048 -16 2080 16
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
rect 2432 -16 2464 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
rect 1280 740 1312 772
rect 1376 740 1408 772
rect 1472 740 1504 772
rect 1568 740 1600 772
rect 1664 740 1696 772
rect 1760 740 1792 772
rect 1856 740 1888 772
rect 1952 740 1984 772
rect 2048 740 2080 772
rect 2144 740 2176 772
rect 2240 740 2272 772
rect 2336 740 2368 772
rect 2432 740 2464 772
<< poly >>
rect 726 1400 1466 1426
rect 92 1314 118 1350
rect 194 1314 220 1350
rect 296 1314 322 1350
rect 92 1130 118 1224
rect 194 1130 220 1224
rect 34 1116 118 1130
rect 34 1084 48 1116
rect 80 1084 118 1116
rect 34 1070 118 1084
rect 177 1116 237 1130
rect 177 1084 191 1116
rect 223 1084 237 1116
rect 177 1070 237 1084
rect 296 1085 322 1224
rect 596 1088 656 1102
rect 596 1085 610 1088
rect 92 972 118 1070
rect 194 972 220 1070
rect 296 1059 610 1085
rect 296 932 322 1059
rect 596 1056 610 1059
rect 642 1056 656 1088
rect 596 1042 656 1056
rect 726 1034 752 1400
rect 1344 1359 1370 1400
rect 1440 1372 1466 1400
rect 834 1284 860 1320
rect 936 1284 962 1320
rect 1140 1314 1166 1350
rect 1242 1314 1268 1350
rect 1440 1346 1480 1372
rect 1682 1346 1718 1372
rect 1800 1359 1826 1395
rect 2074 1359 2100 1395
rect 1886 1314 1912 1350
rect 1988 1314 2014 1350
rect 2278 1284 2304 1320
rect 2380 1284 2406 1320
rect 709 1020 769 1034
rect 834 1022 860 1224
rect 709 988 723 1020
rect 755 988 769 1020
rect 709 974 769 988
rect 817 1008 877 1022
rect 817 976 831 1008
rect 863 976 877 1008
rect 500 948 752 974
rect 817 962 877 976
rect 500 912 526 948
rect 602 912 628 948
rect 834 853 860 962
rect 936 941 962 1224
rect 1140 1122 1166 1224
rect 1123 1108 1183 1122
rect 1123 1076 1137 1108
rect 1169 1076 1183 1108
rect 1242 1105 1268 1224
rect 1344 1188 1370 1224
rect 1410 1108 1470 1122
rect 1410 1105 1424 1108
rect 1242 1079 1424 1105
rect 1123 1062 1183 1076
rect 1410 1076 1424 1079
rect 1456 1105 1470 1108
rect 1800 1105 1826 1224
rect 1456 1079 1826 1105
rect 1456 1076 1470 1079
rect 1410 1062 1470 1076
rect 1140 1021 1166 1062
rect 1886 1021 1912 1224
rect 1140 995 1912 1021
rect 1891 944 1951 958
rect 1891 941 1905 944
rect 936 915 1905 941
rect 1891 912 1905 915
rect 1937 912 1951 944
rect 1891 898 1951 912
rect 1988 853 2014 1224
rect 2074 958 2100 1224
rect 2057 944 2117 958
rect 2057 912 2071 944
rect 2103 941 2117 944
rect 2278 941 2304 1224
rect 2103 915 2304 941
rect 2103 912 2117 915
rect 2057 898 2117 912
rect 2380 853 2406 1224
rect 92 816 118 852
rect 194 816 220 852
rect 296 816 322 852
rect 500 816 526 852
rect 602 816 628 852
rect 834 827 2406 853
rect 194 660 220 696
rect 296 660 322 696
rect 500 660 526 696
rect 602 660 628 696
rect 834 659 2406 685
rect 194 450 220 580
rect 296 453 322 580
rect 500 564 526 600
rect 602 564 628 600
rect 500 538 752 564
rect 834 550 860 659
rect 1891 600 1951 614
rect 1891 597 1905 600
rect 936 571 1905 597
rect 709 524 769 538
rect 709 492 723 524
rect 755 492 769 524
rect 709 478 769 492
rect 817 536 877 550
rect 817 504 831 536
rect 863 504 877 536
rect 817 490 877 504
rect 432 456 492 470
rect 432 453 446 456
rect 34 428 94 442
rect 34 396 48 428
rect 80 396 94 428
rect 34 382 94 396
rect 177 436 237 450
rect 177 404 191 436
rect 223 404 237 436
rect 177 390 237 404
rect 296 427 446 453
rect 51 112 77 382
rect 194 288 220 390
rect 296 288 322 427
rect 432 424 446 427
rect 478 424 492 456
rect 432 410 492 424
rect 596 430 656 444
rect 596 398 610 430
rect 642 398 656 430
rect 596 384 656 398
rect 194 192 220 228
rect 296 192 322 228
rect 613 112 639 384
rect 51 86 639 112
rect 726 112 752 478
rect 834 288 860 490
rect 936 288 962 571
rect 1891 568 1905 571
rect 1937 568 1951 600
rect 1891 554 1951 568
rect 1140 491 1912 517
rect 1140 450 1166 491
rect 1123 436 1183 450
rect 1123 404 1137 436
rect 1169 404 1183 436
rect 1410 436 1470 450
rect 1410 433 1424 436
rect 1123 390 1183 404
rect 1242 407 1424 433
rect 1140 288 1166 390
rect 1242 288 1268 407
rect 1410 404 1424 407
rect 1456 433 1470 436
rect 1456 407 1826 433
rect 1456 404 1470 407
rect 1410 390 1470 404
rect 1344 288 1370 324
rect 1800 288 1826 407
rect 1886 288 1912 491
rect 1988 288 2014 659
rect 2057 600 2117 614
rect 2057 568 2071 600
rect 2103 597 2117 600
rect 2103 571 2304 597
rect 2103 568 2117 571
rect 2057 554 2117 568
rect 2074 288 2100 554
rect 2278 288 2304 571
rect 2380 288 2406 659
rect 834 192 860 228
rect 936 192 962 228
rect 1140 162 1166 198
rect 1242 162 1268 198
rect 1344 112 1370 153
rect 1440 140 1480 166
rect 1682 140 1718 166
rect 1886 162 1912 198
rect 1988 162 2014 198
rect 2278 192 2304 228
rect 2380 192 2406 228
rect 1440 112 1466 140
rect 726 86 1466 112
rect 1800 117 1826 153
rect 2074 117 2100 153
<< polycont >>
rect 48 1084 80 1116
rect 191 1084 223 1116
rect 610 1056 642 1088
rect 723 988 755 1020
rect 831 976 863 1008
rect 1137 1076 1169 1108
rect 1424 1076 1456 1108
rect 1905 912 1937 944
rect 2071 912 2103 944
rect 723 492 755 524
rect 831 504 863 536
rect 48 396 80 428
rect 191 404 223 436
rect 446 424 478 456
rect 610 398 642 430
rect 1905 568 1937 600
rect 1137 404 1169 436
rect 1424 404 1456 436
rect 2071 568 2103 600
<< metal1 >>
rect 0 1528 2496 1556
rect 0 1496 32 1528
rect 64 1496 128 1528
rect 160 1496 224 1528
rect 256 1496 320 1528
rect 352 1496 416 1528
rect 448 1496 512 1528
rect 544 1496 608 1528
rect 640 1496 704 1528
rect 736 1496 800 1528
rect 832 1496 896 1528
rect 928 1496 992 1528
rect 1024 1496 1088 1528
rect 1120 1496 1184 1528
rect 1216 1496 1280 1528
rect 1312 1496 1376 1528
rect 1408 1496 1472 1528
rect 1504 1496 1568 1528
rect 1600 1496 1664 1528
rect 1696 1496 1760 1528
rect 1792 1496 1856 1528
rect 1888 1496 1952 1528
rect 1984 1496 2048 1528
rect 2080 1496 2144 1528
rect 2176 1496 2240 1528
rect 2272 1496 2336 1528
rect 2368 1496 2432 1528
rect 2464 1496 2496 1528
rect 0 1468 2496 1496
rect 38 1270 70 1280
rect 38 1192 70 1238
rect 140 1270 172 1468
rect 882 1332 1220 1364
rect 140 1228 172 1238
rect 242 1270 274 1280
rect 242 1192 274 1238
rect 38 1160 274 1192
rect 344 1270 376 1280
rect 19 1120 109 1121
rect 19 1080 44 1120
rect 84 1080 109 1120
rect 19 1079 109 1080
rect 162 1120 252 1121
rect 162 1080 187 1120
rect 227 1080 252 1120
rect 162 1079 252 1080
rect 344 1040 376 1238
rect 780 1270 812 1280
rect 780 1192 812 1238
rect 882 1270 914 1332
rect 882 1228 914 1238
rect 984 1270 1016 1280
rect 984 1192 1016 1238
rect 446 1160 1016 1192
rect 1086 1270 1118 1280
rect 1086 1192 1118 1238
rect 1188 1270 1220 1332
rect 1188 1228 1220 1238
rect 1290 1270 1322 1280
rect 1290 1192 1322 1238
rect 1392 1270 1424 1468
rect 1494 1426 1662 1468
rect 1526 1394 1562 1426
rect 1594 1394 1630 1426
rect 1494 1384 1662 1394
rect 1494 1324 1662 1334
rect 1526 1292 1562 1324
rect 1594 1292 1630 1324
rect 1494 1282 1662 1292
rect 1392 1228 1424 1238
rect 1086 1160 1322 1192
rect 1630 1192 1662 1282
rect 1934 1332 2358 1364
rect 1746 1270 1778 1280
rect 1746 1192 1778 1238
rect 1934 1270 1966 1332
rect 1934 1228 1966 1238
rect 2122 1270 2154 1280
rect 2122 1192 2154 1238
rect 1630 1160 2154 1192
rect 2224 1270 2256 1280
rect 2224 1192 2256 1238
rect 2326 1270 2358 1332
rect 2326 1228 2358 1238
rect 2428 1270 2460 1280
rect 2428 1192 2460 1238
rect 2224 1160 2460 1192
rect 446 1121 478 1160
rect 433 1120 491 1121
rect 433 1080 442 1120
rect 482 1080 491 1120
rect 1127 1108 1242 1124
rect 433 1079 491 1080
rect 344 1032 410 1040
rect 38 972 410 1032
rect 38 898 70 972
rect 344 960 410 972
rect 38 856 70 866
rect 242 898 274 908
rect 242 800 274 866
rect 344 898 376 960
rect 344 856 376 866
rect 446 898 478 1079
rect 600 1056 610 1088
rect 642 1056 682 1088
rect 446 856 478 866
rect 548 898 580 908
rect 650 898 682 1056
rect 1127 1076 1137 1108
rect 1169 1076 1242 1108
rect 723 1020 755 1048
rect 1127 1040 1242 1076
rect 1384 1108 1498 1124
rect 1384 1076 1424 1108
rect 1456 1076 1498 1108
rect 1384 1040 1498 1076
rect 723 985 755 988
rect 831 1008 990 1032
rect 718 976 760 985
rect 718 936 719 976
rect 759 936 760 976
rect 718 927 760 936
rect 863 976 990 1008
rect 831 912 990 976
rect 1986 944 2114 1032
rect 1895 912 1905 944
rect 1937 912 2071 944
rect 2103 912 2114 944
rect 548 800 580 866
rect 640 866 650 876
rect 2224 876 2256 1160
rect 682 866 2256 876
rect 640 844 2256 866
rect 0 772 2496 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2496 772
rect 0 712 2496 740
rect 140 646 172 712
rect 140 604 172 614
rect 344 646 376 656
rect 344 556 376 614
rect 446 646 478 656
rect 344 460 410 556
rect 35 432 93 444
rect 35 392 44 432
rect 84 392 93 432
rect 35 380 93 392
rect 178 440 236 452
rect 178 400 187 440
rect 227 400 236 440
rect 178 388 236 400
rect 344 352 376 460
rect 242 320 376 352
rect 446 456 478 614
rect 548 646 580 712
rect 640 646 2256 668
rect 640 636 650 646
rect 548 604 580 614
rect 682 636 2256 646
rect 650 430 682 614
rect 718 576 760 585
rect 718 536 719 576
rect 759 536 760 576
rect 718 535 760 536
rect 831 536 990 600
rect 1895 568 1905 600
rect 1937 568 2071 600
rect 2103 568 2114 600
rect 718 527 792 535
rect 446 352 478 424
rect 600 398 610 430
rect 642 398 682 430
rect 723 524 792 527
rect 755 492 792 524
rect 723 392 792 492
rect 863 504 990 536
rect 831 480 990 504
rect 1986 480 2114 568
rect 1127 436 1242 472
rect 1127 404 1137 436
rect 1169 404 1242 436
rect 1127 388 1242 404
rect 1384 436 1498 472
rect 1384 404 1424 436
rect 1456 404 1498 436
rect 1384 388 1498 404
rect 2224 352 2256 636
rect 446 320 1016 352
rect 140 274 172 284
rect 140 44 172 242
rect 242 274 274 320
rect 242 232 274 242
rect 344 274 376 284
rect 344 44 376 242
rect 780 274 812 320
rect 780 232 812 242
rect 882 274 914 284
rect 882 180 914 242
rect 984 274 1016 320
rect 984 232 1016 242
rect 1086 320 1322 352
rect 1086 274 1118 320
rect 1086 232 1118 242
rect 1188 274 1220 284
rect 1188 180 1220 242
rect 1290 274 1322 320
rect 1630 320 2154 352
rect 1290 232 1322 242
rect 1392 274 1424 284
rect 882 148 1220 180
rect 1392 44 1424 242
rect 1630 230 1662 320
rect 1746 274 1778 320
rect 1746 232 1778 242
rect 1934 274 1966 284
rect 1494 220 1662 230
rect 1526 188 1562 220
rect 1594 188 1630 220
rect 1494 178 1662 188
rect 1934 180 1966 242
rect 2122 274 2154 320
rect 2122 232 2154 242
rect 2224 320 2460 352
rect 2224 274 2256 320
rect 2224 232 2256 242
rect 2326 274 2358 284
rect 2326 180 2358 242
rect 2428 274 2460 320
rect 2428 232 2460 242
rect 1934 148 2358 180
rect 1494 118 1662 128
rect 1526 86 1562 118
rect 1594 86 1630 118
rect 1494 44 1662 86
rect 0 16 2496 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2496 16
rect 0 -44 2496 -16
<< via1 >>
rect 44 1116 84 1120
rect 44 1084 48 1116
rect 48 1084 80 1116
rect 80 1084 84 1116
rect 44 1080 84 1084
rect 187 1116 227 1120
rect 187 1084 191 1116
rect 191 1084 223 1116
rect 223 1084 227 1116
rect 187 1080 227 1084
rect 442 1080 482 1120
rect 719 936 759 976
rect 44 428 84 432
rect 44 396 48 428
rect 48 396 80 428
rect 80 396 84 428
rect 44 392 84 396
rect 187 436 227 440
rect 187 404 191 436
rect 191 404 223 436
rect 223 404 227 436
rect 187 400 227 404
rect 719 536 759 576
<< metal2 >>
rect 44 1120 84 1129
rect 44 432 84 1080
rect 44 383 84 392
rect 187 1120 227 1129
rect 442 1120 482 1129
rect 227 1080 442 1120
rect 187 440 227 1080
rect 442 1071 482 1080
rect 719 976 759 985
rect 719 576 759 936
rect 719 527 759 536
rect 187 391 227 400
<< labels >>
flabel metal1 1127 388 1242 472 0 FreeSans 256 0 0 0 A0
port 1 nsew signal input
flabel metal1 831 480 990 600 0 FreeSans 256 0 0 0 A1
port 2 nsew signal input
flabel metal1 1127 1040 1242 1124 0 FreeSans 256 0 0 0 A2
port 3 nsew signal input
flabel metal1 831 912 990 1032 0 FreeSans 256 0 0 0 A3
port 4 nsew signal input
flabel metal1 1384 388 1498 472 0 FreeSans 256 0 0 0 B0
port 5 nsew signal input
flabel metal1 1986 480 2114 600 0 FreeSans 256 0 0 0 B1
port 6 nsew signal input
flabel metal1 1384 1040 1498 1124 0 FreeSans 256 0 0 0 B2
port 7 nsew signal input
flabel metal1 1986 912 2114 1032 0 FreeSans 256 0 0 0 B3
port 8 nsew signal input
flabel metal1 723 392 792 535 0 FreeSans 256 0 0 0 CLK
port 9 nsew clock input
flabel metal1 344 960 410 1040 0 FreeSans 256 0 0 0 GG
port 10 nsew signal output
flabel metal1 344 460 410 556 0 FreeSans 256 0 0 0 GP
port 11 nsew signal output
flabel metal1 0 712 2496 800 0 FreeSans 256 0 0 0 VDD
port 12 nsew power bidirectional abutment
flabel metal1 0 -44 2496 44 0 FreeSans 256 0 0 0 VSS
port 13 nsew ground bidirectional abutment
flabel metal1 0 1468 2496 1556 0 FreeSans 256 0 0 0 VSS
port 13 nsew ground bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 2496 1512
string LEFclass CORE
string LEFsite me_site
string LEFsymmetry X Y
<< end >>
