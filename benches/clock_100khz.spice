* CLK at 100 kHz from 5 us to 5.2 ms, written by benches/stimulus.tcl; do not edit
Vclk clk_src 0 PWL(0 0 5u 0 5.005u {vdd} 10u {vdd} 10.005u 0 15u 0 15.005u {vdd} 20u {vdd}
+ 20.005u 0 25u 0 25.005u {vdd} 30u {vdd} 30.005u 0 35u 0 35.005u {vdd} 40u {vdd} 40.005u 0
+ 45u 0 45.005u {vdd} 50u {vdd} 50.005u 0 55u 0 55.005u {vdd} 60u {vdd} 60.005u 0 65u 0
+ 65.005u {vdd} 70u {vdd} 70.005u 0 75u 0 75.005u {vdd} 80u {vdd} 80.005u 0 85u 0 85.005u {vdd}
+ 90u {vdd} 90.005u 0 95u 0 95.005u {vdd} 100u {vdd} 100.005u 0 105u 0 105.005u {vdd} 110u {vdd}
+ 110.005u 0 115u 0 115.005u {vdd} 120u {vdd} 120.005u 0 125u 0 125.005u {vdd} 130u {vdd}
+ 130.005u 0 135u 0 135.005u {vdd} 140u {vdd} 140.005u 0 145u 0 145.005u {vdd} 150u {vdd}
+ 150.005u 0 155u 0 155.005u {vdd} 160u {vdd} 160.005u 0 165u 0 165.005u {vdd} 170u {vdd}
+ 170.005u 0 175u 0 175.005u {vdd} 180u {vdd} 180.005u 0 185u 0 185.005u {vdd} 190u {vdd}
+ 190.005u 0 195u 0 195.005u {vdd} 200u {vdd} 200.005u 0 205u 0 205.005u {vdd} 210u {vdd}
+ 210.005u 0 215u 0 215.005u {vdd} 220u {vdd} 220.005u 0 225u 0 225.005u {vdd} 230u {vdd}
+ 230.005u 0 235u 0 235.005u {vdd} 240u {vdd} 240.005u 0 245u 0 245.005u {vdd} 250u {vdd}
+ 250.005u 0 255u 0 255.005u {vdd} 260u {vdd} 260.005u 0 265u 0 265.005u {vdd} 270u {vdd}
+ 270.005u 0 275u 0 275.005u {vdd} 280u {vdd} 280.005u 0 285u 0 285.005u {vdd} 290u {vdd}
+ 290.005u 0 295u 0 295.005u {vdd} 300u {vdd} 300.005u 0 305u 0 305.005u {vdd} 310u {vdd}
+ 310.005u 0 315u 0 315.005u {vdd} 320u {vdd} 320.005u 0 325u 0 325.005u {vdd} 330u {vdd}
+ 330.005u 0 335u 0 335.005u {vdd} 340u {vdd} 340.005u 0 345u 0 345.005u {vdd} 350u {vdd}
+ 350.005u 0 355u 0 355.005u {vdd} 360u {vdd} 360.005u 0 365u 0 365.005u {vdd} 370u {vdd}
+ 370.005u 0 375u 0 375.005u {vdd} 380u {vdd} 380.005u 0 385u 0 385.005u {vdd} 390u {vdd}
+ 390.005u 0 395u 0 395.005u {vdd} 400u {vdd} 400.005u 0 405u 0 405.005u {vdd} 410u {vdd}
+ 410.005u 0 415u 0 415.005u {vdd} 420u {vdd} 420.005u 0 425u 0 425.005u {vdd} 430u {vdd}
+ 430.005u 0 435u 0 435.005u {vdd} 440u {vdd} 440.005u 0 445u 0 445.005u {vdd} 450u {vdd}
+ 450.005u 0 455u 0 455.005u {vdd} 460u {vdd} 460.005u 0 465u 0 465.005u {vdd} 470u {vdd}
+ 470.005u 0 475u 0 475.005u {vdd} 480u {vdd} 480.005u 0 485u 0 485.005u {vdd} 490u {vdd}
+ 490.005u 0 495u 0 495.005u {vdd} 500u {vdd} 500.005u 0 505u 0 505.005u {vdd} 510u {vdd}
+ 510.005u 0 515u 0 515.005u {vdd} 520u {vdd} 520.005u 0 525u 0 525.005u {vdd} 530u {vdd}
+ 530.005u 0 535u 0 535.005u {vdd} 540u {vdd} 540.005u 0 545u 0 545.005u {vdd} 550u {vdd}
+ 550.005u 0 555u 0 555.005u {vdd} 560u {vdd} 560.005u 0 565u 0 565.005u {vdd} 570u {vdd}
+ 570.005u 0 575u 0 575.005u {vdd} 580u {vdd} 580.005u 0 585u 0 585.005u {vdd} 590u {vdd}
+ 590.005u 0 595u 0 595.005u {vdd} 600u {vdd} 600.005u 0 605u 0 605.005u {vdd} 610u {vdd}
+ 610.005u 0 615u 0 615.005u {vdd} 620u {vdd} 620.005u 0 625u 0 625.005u {vdd} 630u {vdd}
+ 630.005u 0 635u 0 635.005u {vdd} 640u {vdd} 640.005u 0 645u 0 645.005u {vdd} 650u {vdd}
+ 650.005u 0 655u 0 655.005u {vdd} 660u {vdd} 660.005u 0 665u 0 665.005u {vdd} 670u {vdd}
+ 670.005u 0 675u 0 675.005u {vdd} 680u {vdd} 680.005u 0 685u 0 685.005u {vdd} 690u {vdd}
+ 690.005u 0 695u 0 695.005u {vdd} 700u {vdd} 700.005u 0 705u 0 705.005u {vdd} 710u {vdd}
+ 710.005u 0 715u 0 715.005u {vdd} 720u {vdd} 720.005u 0 725u 0 725.005u {vdd} 730u {vdd}
+ 730.005u 0 735u 0 735.005u {vdd} 740u {vdd} 740.005u 0 745u 0 745.005u {vdd} 750u {vdd}
+ 750.005u 0 755u 0 755.005u {vdd} 760u {vdd} 760.005u 0 765u 0 765.005u {vdd} 770u {vdd}
+ 770.005u 0 775u 0 775.005u {vdd} 780u {vdd} 780.005u 0 785u 0 785.005u {vdd} 790u {vdd}
+ 790.005u 0 795u 0 795.005u {vdd} 800u {vdd} 800.005u 0 805u 0 805.005u {vdd} 810u {vdd}
+ 810.005u 0 815u 0 815.005u {vdd} 820u {vdd} 820.005u 0 825u 0 825.005u {vdd} 830u {vdd}
+ 830.005u 0 835u 0 835.005u {vdd} 840u {vdd} 840.005u 0 845u 0 845.005u {vdd} 850u {vdd}
+ 850.005u 0 855u 0 855.005u {vdd} 860u {vdd} 860.005u 0 865u 0 865.005u {vdd} 870u {vdd}
+ 870.005u 0 875u 0 875.005u {vdd} 880u {vdd} 880.005u 0 885u 0 885.005u {vdd} 890u {vdd}
+ 890.005u 0 895u 0 895.005u {vdd} 900u {vdd} 900.005u 0 905u 0 905.005u {vdd} 910u {vdd}
+ 910.005u 0 915u 0 915.005u {vdd} 920u {vdd} 920.005u 0 925u 0 925.005u {vdd} 930u {vdd}
+ 930.005u 0 935u 0 935.005u {vdd} 940u {vdd} 940.005u 0 945u 0 945.005u {vdd} 950u {vdd}
+ 950.005u 0 955u 0 955.005u {vdd} 960u {vdd} 960.005u 0 965u 0 965.005u {vdd} 970u {vdd}
+ 970.005u 0 975u 0 975.005u {vdd} 980u {vdd} 980.005u 0 985u 0 985.005u {vdd} 990u {vdd}
+ 990.005u 0 995u 0 995.005u {vdd} 1000u {vdd} 1000.005u 0 1005u 0 1005.005u {vdd} 1010u {vdd}
+ 1010.005u 0 1015u 0 1015.005u {vdd} 1020u {vdd} 1020.005u 0 1025u 0 1025.005u {vdd}
+ 1030u {vdd} 1030.005u 0 1035u 0 1035.005u {vdd} 1040u {vdd} 1040.005u 0 1045u 0
+ 1045.005u {vdd} 1050u {vdd} 1050.005u 0 1055u 0 1055.005u {vdd} 1060u {vdd} 1060.005u 0
+ 1065u 0 1065.005u {vdd} 1070u {vdd} 1070.005u 0 1075u 0 1075.005u {vdd} 1080u {vdd}
+ 1080.005u 0 1085u 0 1085.005u {vdd} 1090u {vdd} 1090.005u 0 1095u 0 1095.005u {vdd}
+ 1100u {vdd} 1100.005u 0 1105u 0 1105.005u {vdd} 1110u {vdd} 1110.005u 0 1115u 0
+ 1115.005u {vdd} 1120u {vdd} 1120.005u 0 1125u 0 1125.005u {vdd} 1130u {vdd} 1130.005u 0
+ 1135u 0 1135.005u {vdd} 1140u {vdd} 1140.005u 0 1145u 0 1145.005u {vdd} 1150u {vdd}
+ 1150.005u 0 1155u 0 1155.005u {vdd} 1160u {vdd} 1160.005u 0 1165u 0 1165.005u {vdd}
+ 1170u {vdd} 1170.005u 0 1175u 0 1175.005u {vdd} 1180u {vdd} 1180.005u 0 1185u 0
+ 1185.005u {vdd} 1190u {vdd} 1190.005u 0 1195u 0 1195.005u {vdd} 1200u {vdd} 1200.005u 0
+ 1205u 0 1205.005u {vdd} 1210u {vdd} 1210.005u 0 1215u 0 1215.005u {vdd} 1220u {vdd}
+ 1220.005u 0 1225u 0 1225.005u {vdd} 1230u {vdd} 1230.005u 0 1235u 0 1235.005u {vdd}
+ 1240u {vdd} 1240.005u 0 1245u 0 1245.005u {vdd} 1250u {vdd} 1250.005u 0 1255u 0
+ 1255.005u {vdd} 1260u {vdd} 1260.005u 0 1265u 0 1265.005u {vdd} 1270u {vdd} 1270.005u 0
+ 1275u 0 1275.005u {vdd} 1280u {vdd} 1280.005u 0 1285u 0 1285.005u {vdd} 1290u {vdd}
+ 1290.005u 0 1295u 0 1295.005u {vdd} 1300u {vdd} 1300.005u 0 1305u 0 1305.005u {vdd}
+ 1310u {vdd} 1310.005u 0 1315u 0 1315.005u {vdd} 1320u {vdd} 1320.005u 0 1325u 0
+ 1325.005u {vdd} 1330u {vdd} 1330.005u 0 1335u 0 1335.005u {vdd} 1340u {vdd} 1340.005u 0
+ 1345u 0 1345.005u {vdd} 1350u {vdd} 1350.005u 0 1355u 0 1355.005u {vdd} 1360u {vdd}
+ 1360.005u 0 1365u 0 1365.005u {vdd} 1370u {vdd} 1370.005u 0 1375u 0 1375.005u {vdd}
+ 1380u {vdd} 1380.005u 0 1385u 0 1385.005u {vdd} 1390u {vdd} 1390.005u 0 1395u 0
+ 1395.005u {vdd} 1400u {vdd} 1400.005u 0 1405u 0 1405.005u {vdd} 1410u {vdd} 1410.005u 0
+ 1415u 0 1415.005u {vdd} 1420u {vdd} 1420.005u 0 1425u 0 1425.005u {vdd} 1430u {vdd}
+ 1430.005u 0 1435u 0 1435.005u {vdd} 1440u {vdd} 1440.005u 0 1445u 0 1445.005u {vdd}
+ 1450u {vdd} 1450.005u 0 1455u 0 1455.005u {vdd} 1460u {vdd} 1460.005u 0 1465u 0
+ 1465.005u {vdd} 1470u {vdd} 1470.005u 0 1475u 0 1475.005u {vdd} 1480u {vdd} 1480.005u 0
+ 1485u 0 1485.005u {vdd} 1490u {vdd} 1490.005u 0 1495u 0 1495.005u {vdd} 1500u {vdd}
+ 1500.005u 0 1505u 0 1505.005u {vdd} 1510u {vdd} 1510.005u 0 1515u 0 1515.005u {vdd}
+ 1520u {vdd} 1520.005u 0 1525u 0 1525.005u {vdd} 1530u {vdd} 1530.005u 0 1535u 0
+ 1535.005u {vdd} 1540u {vdd} 1540.005u 0 1545u 0 1545.005u {vdd} 1550u {vdd} 1550.005u 0
+ 1555u 0 1555.005u {vdd} 1560u {vdd} 1560.005u 0 1565u 0 1565.005u {vdd} 1570u {vdd}
+ 1570.005u 0 1575u 0 1575.005u {vdd} 1580u {vdd} 1580.005u 0 1585u 0 1585.005u {vdd}
+ 1590u {vdd} 1590.005u 0 1595u 0 1595.005u {vdd} 1600u {vdd} 1600.005u 0 1605u 0
+ 1605.005u {vdd} 1610u {vdd} 1610.005u 0 1615u 0 1615.005u {vdd} 1620u {vdd} 1620.005u 0
+ 1625u 0 1625.005u {vdd} 1630u {vdd} 1630.005u 0 1635u 0 1635.005u {vdd} 1640u {vdd}
+ 1640.005u 0 1645u 0 1645.005u {vdd} 1650u {vdd} 1650.005u 0 1655u 0 1655.005u {vdd}
+ 1660u {vdd} 1660.005u 0 1665u 0 1665.005u {vdd} 1670u {vdd} 1670.005u 0 1675u 0
+ 1675.005u {vdd} 1680u {vdd} 1680.005u 0 1685u 0 1685.005u {vdd} 1690u {vdd} 1690.005u 0
+ 1695u 0 1695.005u {vdd} 1700u {vdd} 1700.005u 0 1705u 0 1705.005u {vdd} 1710u {vdd}
+ 1710.005u 0 1715u 0 1715.005u {vdd} 1720u {vdd} 1720.005u 0 1725u 0 1725.005u {vdd}
+ 1730u {vdd} 1730.005u 0 1735u 0 1735.005u {vdd} 1740u {vdd} 1740.005u 0 1745u 0
+ 1745.005u {vdd} 1750u {vdd} 1750.005u 0 1755u 0 1755.005u {vdd} 1760u {vdd} 1760.005u 0
+ 1765u 0 1765.005u {vdd} 1770u {vdd} 1770.005u 0 1775u 0 1775.005u {vdd} 1780u {vdd}
+ 1780.005u 0 1785u 0 1785.005u {vdd} 1790u {vdd} 1790.005u 0 1795u 0 1795.005u {vdd}
+ 1800u {vdd} 1800.005u 0 1805u 0 1805.005u {vdd} 1810u {vdd} 1810.005u 0 1815u 0
+ 1815.005u {vdd} 1820u {vdd} 1820.005u 0 1825u 0 1825.005u {vdd} 1830u {vdd} 1830.005u 0
+ 1835u 0 1835.005u {vdd} 1840u {vdd} 1840.005u 0 1845u 0 1845.005u {vdd} 1850u {vdd}
+ 1850.005u 0 1855u 0 1855.005u {vdd} 1860u {vdd} 1860.005u 0 1865u 0 1865.005u {vdd}
+ 1870u {vdd} 1870.005u 0 1875u 0 1875.005u {vdd} 1880u {vdd} 1880.005u 0 1885u 0
+ 1885.005u {vdd} 1890u {vdd} 1890.005u 0 1895u 0 1895.005u {vdd} 1900u {vdd} 1900.005u 0
+ 1905u 0 1905.005u {vdd} 1910u {vdd} 1910.005u 0 1915u 0 1915.005u {vdd} 1920u {vdd}
+ 1920.005u 0 1925u 0 1925.005u {vdd} 1930u {vdd} 1930.005u 0 1935u 0 1935.005u {vdd}
+ 1940u {vdd} 1940.005u 0 1945u 0 1945.005u {vdd} 1950u {vdd} 1950.005u 0 1955u 0
+ 1955.005u {vdd} 1960u {vdd} 1960.005u 0 1965u 0 1965.005u {vdd} 1970u {vdd} 1970.005u 0
+ 1975u 0 1975.005u {vdd} 1980u {vdd} 1980.005u 0 1985u 0 1985.005u {vdd} 1990u {vdd}
+ 1990.005u 0 1995u 0 1995.005u {vdd} 2000u {vdd} 2000.005u 0 2005u 0 2005.005u {vdd}
+ 2010u {vdd} 2010.005u 0 2015u 0 2015.005u {vdd} 2020u {vdd} 2020.005u 0 2025u 0
+ 2025.005u {vdd} 2030u {vdd} 2030.005u 0 2035u 0 2035.005u {vdd} 2040u {vdd} 2040.005u 0
+ 2045u 0 2045.005u {vdd} 2050u {vdd} 2050.005u 0 2055u 0 2055.005u {vdd} 2060u {vdd}
+ 2060.005u 0 2065u 0 2065.005u {vdd} 2070u {vdd} 2070.005u 0 2075u 0 2075.005u {vdd}
+ 2080u {vdd} 2080.005u 0 2085u 0 2085.005u {vdd} 2090u {vdd} 2090.005u 0 2095u 0
+ 2095.005u {vdd} 2100u {vdd} 2100.005u 0 2105u 0 2105.005u {vdd} 2110u {vdd} 2110.005u 0
+ 2115u 0 2115.005u {vdd} 2120u {vdd} 2120.005u 0 2125u 0 2125.005u {vdd} 2130u {vdd}
+ 2130.005u 0 2135u 0 2135.005u {vdd} 2140u {vdd} 2140.005u 0 2145u 0 2145.005u {vdd}
+ 2150u {vdd} 2150.005u 0 2155u 0 2155.005u {vdd} 2160u {vdd} 2160.005u 0 2165u 0
+ 2165.005u {vdd} 2170u {vdd} 2170.005u 0 2175u 0 2175.005u {vdd} 2180u {vdd} 2180.005u 0
+ 2185u 0 2185.005u {vdd} 2190u {vdd} 2190.005u 0 2195u 0 2195.005u {vdd} 2200u {vdd}
+ 2200.005u 0 2205u 0 2205.005u {vdd} 2210u {vdd} 2210.005u 0 2215u 0 2215.005u {vdd}
+ 2220u {vdd} 2220.005u 0 2225u 0 2225.005u {vdd} 2230u {vdd} 2230.005u 0 2235u 0
+ 2235.005u {vdd} 2240u {vdd} 2240.005u 0 2245u 0 2245.005u {vdd} 2250u {vdd} 2250.005u 0
+ 2255u 0 2255.005u {vdd} 2260u {vdd} 2260.005u 0 2265u 0 2265.005u {vdd} 2270u {vdd}
+ 2270.005u 0 2275u 0 2275.005u {vdd} 2280u {vdd} 2280.005u 0 2285u 0 2285.005u {vdd}
+ 2290u {vdd} 2290.005u 0 2295u 0 2295.005u {vdd} 2300u {vdd} 2300.005u 0 2305u 0
+ 2305.005u {vdd} 2310u {vdd} 2310.005u 0 2315u 0 2315.005u {vdd} 2320u {vdd} 2320.005u 0
+ 2325u 0 2325.005u {vdd} 2330u {vdd} 2330.005u 0 2335u 0 2335.005u {vdd} 2340u {vdd}
+ 2340.005u 0 2345u 0 2345.005u {vdd} 2350u {vdd} 2350.005u 0 2355u 0 2355.005u {vdd}
+ 2360u {vdd} 2360.005u 0 2365u 0 2365.005u {vdd} 2370u {vdd} 2370.005u 0 2375u 0
+ 2375.005u {vdd} 2380u {vdd} 2380.005u 0 2385u 0 2385.005u {vdd} 2390u {vdd} 2390.005u 0
+ 2395u 0 2395.005u {vdd} 2400u {vdd} 2400.005u 0 2405u 0 2405.005u {vdd} 2410u {vdd}
+ 2410.005u 0 2415u 0 2415.005u {vdd} 2420u {vdd} 2420.005u 0 2425u 0 2425.005u {vdd}
+ 2430u {vdd} 2430.005u 0 2435u 0 2435.005u {vdd} 2440u {vdd} 2440.005u 0 2445u 0
+ 2445.005u {vdd} 2450u {vdd} 2450.005u 0 2455u 0 2455.005u {vdd} 2460u {vdd} 2460.005u 0
+ 2465u 0 2465.005u {vdd} 2470u {vdd} 2470.005u 0 2475u 0 2475.005u {vdd} 2480u {vdd}
+ 2480.005u 0 2485u 0 2485.005u {vdd} 2490u {vdd} 2490.005u 0 2495u 0 2495.005u {vdd}
+ 2500u {vdd} 2500.005u 0 2505u 0 2505.005u {vdd} 2510u {vdd} 2510.005u 0 2515u 0
+ 2515.005u {vdd} 2520u {vdd} 2520.005u 0 2525u 0 2525.005u {vdd} 2530u {vdd} 2530.005u 0
+ 2535u 0 2535.005u {vdd} 2540u {vdd} 2540.005u 0 2545u 0 2545.005u {vdd} 2550u {vdd}
+ 2550.005u 0 2555u 0 2555.005u {vdd} 2560u {vdd} 2560.005u 0 2565u 0 2565.005u {vdd}
+ 2570u {vdd} 2570.005u 0 2575u 0 2575.005u {vdd} 2580u {vdd} 2580.005u 0 2585u 0
+ 2585.005u {vdd} 2590u {vdd} 2590.005u 0 2595u 0 2595.005u {vdd} 2600u {vdd} 2600.005u 0
+ 2605u 0 2605.005u {vdd} 2610u {vdd} 2610.005u 0 2615u 0 2615.005u {vdd} 2620u {vdd}
+ 2620.005u 0 2625u 0 2625.005u {vdd} 2630u {vdd} 2630.005u 0 2635u 0 2635.005u {vdd}
+ 2640u {vdd} 2640.005u 0 2645u 0 2645.005u {vdd} 2650u {vdd} 2650.005u 0 2655u 0
+ 2655.005u {vdd} 2660u {vdd} 2660.005u 0 2665u 0 2665.005u {vdd} 2670u {vdd} 2670.005u 0
+ 2675u 0 2675.005u {vdd} 2680u {vdd} 2680.005u 0 2685u 0 2685.005u {vdd} 2690u {vdd}
+ 2690.005u 0 2695u 0 2695.005u {vdd} 2700u {vdd} 2700.005u 0 2705u 0 2705.005u {vdd}
+ 2710u {vdd} 2710.005u 0 2715u 0 2715.005u {vdd} 2720u {vdd} 2720.005u 0 2725u 0
+ 2725.005u {vdd} 2730u {vdd} 2730.005u 0 2735u 0 2735.005u {vdd} 2740u {vdd} 2740.005u 0
+ 2745u 0 2745.005u {vdd} 2750u {vdd} 2750.005u 0 2755u 0 2755.005u {vdd} 2760u {vdd}
+ 2760.005u 0 2765u 0 2765.005u {vdd} 2770u {vdd} 2770.005u 0 2775u 0 2775.005u {vdd}
+ 2780u {vdd} 2780.005u 0 2785u 0 2785.005u {vdd} 2790u {vdd} 2790.005u 0 2795u 0
+ 2795.005u {vdd} 2800u {vdd} 2800.005u 0 2805u 0 2805.005u {vdd} 2810u {vdd} 2810.005u 0
+ 2815u 0 2815.005u {vdd} 2820u {vdd} 2820.005u 0 2825u 0 2825.005u {vdd} 2830u {vdd}
+ 2830.005u 0 2835u 0 2835.005u {vdd} 2840u {vdd} 2840.005u 0 2845u 0 2845.005u {vdd}
+ 2850u {vdd} 2850.005u 0 2855u 0 2855.005u {vdd} 2860u {vdd} 2860.005u 0 2865u 0
+ 2865.005u {vdd} 2870u {vdd} 2870.005u 0 2875u 0 2875.005u {vdd} 2880u {vdd} 2880.005u 0
+ 2885u 0 2885.005u {vdd} 2890u {vdd} 2890.005u 0 2895u 0 2895.005u {vdd} 2900u {vdd}
+ 2900.005u 0 2905u 0 2905.005u {vdd} 2910u {vdd} 2910.005u 0 2915u 0 2915.005u {vdd}
+ 2920u {vdd} 2920.005u 0 2925u 0 2925.005u {vdd} 2930u {vdd} 2930.005u 0 2935u 0
+ 2935.005u {vdd} 2940u {vdd} 2940.005u 0 2945u 0 2945.005u {vdd} 2950u {vdd} 2950.005u 0
+ 2955u 0 2955.005u {vdd} 2960u {vdd} 2960.005u 0 2965u 0 2965.005u {vdd} 2970u {vdd}
+ 2970.005u 0 2975u 0 2975.005u {vdd} 2980u {vdd} 2980.005u 0 2985u 0 2985.005u {vdd}
+ 2990u {vdd} 2990.005u 0 2995u 0 2995.005u {vdd} 3000u {vdd} 3000.005u 0 3005u 0
+ 3005.005u {vdd} 3010u {vdd} 3010.005u 0 3015u 0 3015.005u {vdd} 3020u {vdd} 3020.005u 0
+ 3025u 0 3025.005u {vdd} 3030u {vdd} 3030.005u 0 3035u 0 3035.005u {vdd} 3040u {vdd}
+ 3040.005u 0 3045u 0 3045.005u {vdd} 3050u {vdd} 3050.005u 0 3055u 0 3055.005u {vdd}
+ 3060u {vdd} 3060.005u 0 3065u 0 3065.005u {vdd} 3070u {vdd} 3070.005u 0 3075u 0
+ 3075.005u {vdd} 3080u {vdd} 3080.005u 0 3085u 0 3085.005u {vdd} 3090u {vdd} 3090.005u 0
+ 3095u 0 3095.005u {vdd} 3100u {vdd} 3100.005u 0 3105u 0 3105.005u {vdd} 3110u {vdd}
+ 3110.005u 0 3115u 0 3115.005u {vdd} 3120u {vdd} 3120.005u 0 3125u 0 3125.005u {vdd}
+ 3130u {vdd} 3130.005u 0 3135u 0 3135.005u {vdd} 3140u {vdd} 3140.005u 0 3145u 0
+ 3145.005u {vdd} 3150u {vdd} 3150.005u 0 3155u 0 3155.005u {vdd} 3160u {vdd} 3160.005u 0
+ 3165u 0 3165.005u {vdd} 3170u {vdd} 3170.005u 0 3175u 0 3175.005u {vdd} 3180u {vdd}
+ 3180.005u 0 3185u 0 3185.005u {vdd} 3190u {vdd} 3190.005u 0 3195u 0 3195.005u {vdd}
+ 3200u {vdd} 3200.005u 0 3205u 0 3205.005u {vdd} 3210u {vdd} 3210.005u 0 3215u 0
+ 3215.005u {vdd} 3220u {vdd} 3220.005u 0 3225u 0 3225.005u {vdd} 3230u {vdd} 3230.005u 0
+ 3235u 0 3235.005u {vdd} 3240u {vdd} 3240.005u 0 3245u 0 3245.005u {vdd} 3250u {vdd}
+ 3250.005u 0 3255u 0 3255.005u {vdd} 3260u {vdd} 3260.005u 0 3265u 0 3265.005u {vdd}
+ 3270u {vdd} 3270.005u 0 3275u 0 3275.005u {vdd} 3280u {vdd} 3280.005u 0 3285u 0
+ 3285.005u {vdd} 3290u {vdd} 3290.005u 0 3295u 0 3295.005u {vdd} 3300u {vdd} 3300.005u 0
+ 3305u 0 3305.005u {vdd} 3310u {vdd} 3310.005u 0 3315u 0 3315.005u {vdd} 3320u {vdd}
+ 3320.005u 0 3325u 0 3325.005u {vdd} 3330u {vdd} 3330.005u 0 3335u 0 3335.005u {vdd}
+ 3340u {vdd} 3340.005u 0 3345u 0 3345.005u {vdd} 3350u {vdd} 3350.005u 0 3355u 0
+ 3355.005u {vdd} 3360u {vdd} 3360.005u 0 3365u 0 3365.005u {vdd} 3370u {vdd} 3370.005u 0
+ 3375u 0 3375.005u {vdd} 3380u {vdd} 3380.005u 0 3385u 0 3385.005u {vdd} 3390u {vdd}
+ 3390.005u 0 3395u 0 3395.005u {vdd} 3400u {vdd} 3400.005u 0 3405u 0 3405.005u {vdd}
+ 3410u {vdd} 3410.005u 0 3415u 0 3415.005u {vdd} 3420u {vdd} 3420.005u 0 3425u 0
+ 3425.005u {vdd} 3430u {vdd} 3430.005u 0 3435u 0 3435.005u {vdd} 3440u {vdd} 3440.005u 0
+ 3445u 0 3445.005u {vdd} 3450u {vdd} 3450.005u 0 3455u 0 3455.005u {vdd} 3460u {vdd}
+ 3460.005u 0 3465u 0 3465.005u {vdd} 3470u {vdd} 3470.005u 0 3475u 0 3475.005u {vdd}
+ 3480u {vdd} 3480.005u 0 3485u 0 3485.005u {vdd} 3490u {vdd} 3490.005u 0 3495u 0
+ 3495.005u {vdd} 3500u {vdd} 3500.005u 0 3505u 0 3505.005u {vdd} 3510u {vdd} 3510.005u 0
+ 3515u 0 3515.005u {vdd} 3520u {vdd} 3520.005u 0 3525u 0 3525.005u {vdd} 3530u {vdd}
+ 3530.005u 0 3535u 0 3535.005u {vdd} 3540u {vdd} 3540.005u 0 3545u 0 3545.005u {vdd}
+ 3550u {vdd} 3550.005u 0 3555u 0 3555.005u {vdd} 3560u {vdd} 3560.005u 0 3565u 0
+ 3565.005u {vdd} 3570u {vdd} 3570.005u 0 3575u 0 3575.005u {vdd} 3580u {vdd} 3580.005u 0
+ 3585u 0 3585.005u {vdd} 3590u {vdd} 3590.005u 0 3595u 0 3595.005u {vdd} 3600u {vdd}
+ 3600.005u 0 3605u 0 3605.005u {vdd} 3610u {vdd} 3610.005u 0 3615u 0 3615.005u {vdd}
+ 3620u {vdd} 3620.005u 0 3625u 0 3625.005u {vdd} 3630u {vdd} 3630.005u 0 3635u 0
+ 3635.005u {vdd} 3640u {vdd} 3640.005u 0 3645u 0 3645.005u {vdd} 3650u {vdd} 3650.005u 0
+ 3655u 0 3655.005u {vdd} 3660u {vdd} 3660.005u 0 3665u 0 3665.005u {vdd} 3670u {vdd}
+ 3670.005u 0 3675u 0 3675.005u {vdd} 3680u {vdd} 3680.005u 0 3685u 0 3685.005u {vdd}
+ 3690u {vdd} 3690.005u 0 3695u 0 3695.005u {vdd} 3700u {vdd} 3700.005u 0 3705u 0
+ 3705.005u {vdd} 3710u {vdd} 3710.005u 0 3715u 0 3715.005u {vdd} 3720u {vdd} 3720.005u 0
+ 3725u 0 3725.005u {vdd} 3730u {vdd} 3730.005u 0 3735u 0 3735.005u {vdd} 3740u {vdd}
+ 3740.005u 0 3745u 0 3745.005u {vdd} 3750u {vdd} 3750.005u 0 3755u 0 3755.005u {vdd}
+ 3760u {vdd} 3760.005u 0 3765u 0 3765.005u {vdd} 3770u {vdd} 3770.005u 0 3775u 0
+ 3775.005u {vdd} 3780u {vdd} 3780.005u 0 3785u 0 3785.005u {vdd} 3790u {vdd} 3790.005u 0
+ 3795u 0 3795.005u {vdd} 3800u {vdd} 3800.005u 0 3805u 0 3805.005u {vdd} 3810u {vdd}
+ 3810.005u 0 3815u 0 3815.005u {vdd} 3820u {vdd} 3820.005u 0 3825u 0 3825.005u {vdd}
+ 3830u {vdd} 3830.005u 0 3835u 0 3835.005u {vdd} 3840u {vdd} 3840.005u 0 3845u 0
+ 3845.005u {vdd} 3850u {vdd} 3850.005u 0 3855u 0 3855.005u {vdd} 3860u {vdd} 3860.005u 0
+ 3865u 0 3865.005u {vdd} 3870u {vdd} 3870.005u 0 3875u 0 3875.005u {vdd} 3880u {vdd}
+ 3880.005u 0 3885u 0 3885.005u {vdd} 3890u {vdd} 3890.005u 0 3895u 0 3895.005u {vdd}
+ 3900u {vdd} 3900.005u 0 3905u 0 3905.005u {vdd} 3910u {vdd} 3910.005u 0 3915u 0
+ 3915.005u {vdd} 3920u {vdd} 3920.005u 0 3925u 0 3925.005u {vdd} 3930u {vdd} 3930.005u 0
+ 3935u 0 3935.005u {vdd} 3940u {vdd} 3940.005u 0 3945u 0 3945.005u {vdd} 3950u {vdd}
+ 3950.005u 0 3955u 0 3955.005u {vdd} 3960u {vdd} 3960.005u 0 3965u 0 3965.005u {vdd}
+ 3970u {vdd} 3970.005u 0 3975u 0 3975.005u {vdd} 3980u {vdd} 3980.005u 0 3985u 0
+ 3985.005u {vdd} 3990u {vdd} 3990.005u 0 3995u 0 3995.005u {vdd} 4000u {vdd} 4000.005u 0
+ 4005u 0 4005.005u {vdd} 4010u {vdd} 4010.005u 0 4015u 0 4015.005u {vdd} 4020u {vdd}
+ 4020.005u 0 4025u 0 4025.005u {vdd} 4030u {vdd} 4030.005u 0 4035u 0 4035.005u {vdd}
+ 4040u {vdd} 4040.005u 0 4045u 0 4045.005u {vdd} 4050u {vdd} 4050.005u 0 4055u 0
+ 4055.005u {vdd} 4060u {vdd} 4060.005u 0 4065u 0 4065.005u {vdd} 4070u {vdd} 4070.005u 0
+ 4075u 0 4075.005u {vdd} 4080u {vdd} 4080.005u 0 4085u 0 4085.005u {vdd} 4090u {vdd}
+ 4090.005u 0 4095u 0 4095.005u {vdd} 4100u {vdd} 4100.005u 0 4105u 0 4105.005u {vdd}
+ 4110u {vdd} 4110.005u 0 4115u 0 4115.005u {vdd} 4120u {vdd} 4120.005u 0 4125u 0
+ 4125.005u {vdd} 4130u {vdd} 4130.005u 0 4135u 0 4135.005u {vdd} 4140u {vdd} 4140.005u 0
+ 4145u 0 4145.005u {vdd} 4150u {vdd} 4150.005u 0 4155u 0 4155.005u {vdd} 4160u {vdd}
+ 4160.005u 0 4165u 0 4165.005u {vdd} 4170u {vdd} 4170.005u 0 4175u 0 4175.005u {vdd}
+ 4180u {vdd} 4180.005u 0 4185u 0 4185.005u {vdd} 4190u {vdd} 4190.005u 0 4195u 0
+ 4195.005u {vdd} 4200u {vdd} 4200.005u 0 4205u 0 4205.005u {vdd} 4210u {vdd} 4210.005u 0
+ 4215u 0 4215.005u {vdd} 4220u {vdd} 4220.005u 0 4225u 0 4225.005u {vdd} 4230u {vdd}
+ 4230.005u 0 4235u 0 4235.005u {vdd} 4240u {vdd} 4240.005u 0 4245u 0 4245.005u {vdd}
+ 4250u {vdd} 4250.005u 0 4255u 0 4255.005u {vdd} 4260u {vdd} 4260.005u 0 4265u 0
+ 4265.005u {vdd} 4270u {vdd} 4270.005u 0 4275u 0 4275.005u {vdd} 4280u {vdd} 4280.005u 0
+ 4285u 0 4285.005u {vdd} 4290u {vdd} 4290.005u 0 4295u 0 4295.005u {vdd} 4300u {vdd}
+ 4300.005u 0 4305u 0 4305.005u {vdd} 4310u {vdd} 4310.005u 0 4315u 0 4315.005u {vdd}
+ 4320u {vdd} 4320.005u 0 4325u 0 4325.005u {vdd} 4330u {vdd} 4330.005u 0 4335u 0
+ 4335.005u {vdd} 4340u {vdd} 4340.005u 0 4345u 0 4345.005u {vdd} 4350u {vdd} 4350.005u 0
+ 4355u 0 4355.005u {vdd} 4360u {vdd} 4360.005u 0 4365u 0 4365.005u {vdd} 4370u {vdd}
+ 4370.005u 0 4375u 0 4375.005u {vdd} 4380u {vdd} 4380.005u 0 4385u 0 4385.005u {vdd}
+ 4390u {vdd} 4390.005u 0 4395u 0 4395.005u {vdd} 4400u {vdd} 4400.005u 0 4405u 0
+ 4405.005u {vdd} 4410u {vdd} 4410.005u 0 4415u 0 4415.005u {vdd} 4420u {vdd} 4420.005u 0
+ 4425u 0 4425.005u {vdd} 4430u {vdd} 4430.005u 0 4435u 0 4435.005u {vdd} 4440u {vdd}
+ 4440.005u 0 4445u 0 4445.005u {vdd} 4450u {vdd} 4450.005u 0 4455u 0 4455.005u {vdd}
+ 4460u {vdd} 4460.005u 0 4465u 0 4465.005u {vdd} 4470u {vdd} 4470.005u 0 4475u 0
+ 4475.005u {vdd} 4480u {vdd} 4480.005u 0 4485u 0 4485.005u {vdd} 4490u {vdd} 4490.005u 0
+ 4495u 0 4495.005u {vdd} 4500u {vdd} 4500.005u 0 4505u 0 4505.005u {vdd} 4510u {vdd}
+ 4510.005u 0 4515u 0 4515.005u {vdd} 4520u {vdd} 4520.005u 0 4525u 0 4525.005u {vdd}
+ 4530u {vdd} 4530.005u 0 4535u 0 4535.005u {vdd} 4540u {vdd} 4540.005u 0 4545u 0
+ 4545.005u {vdd} 4550u {vdd} 4550.005u 0 4555u 0 4555.005u {vdd} 4560u {vdd} 4560.005u 0
+ 4565u 0 4565.005u {vdd} 4570u {vdd} 4570.005u 0 4575u 0 4575.005u {vdd} 4580u {vdd}
+ 4580.005u 0 4585u 0 4585.005u {vdd} 4590u {vdd} 4590.005u 0 4595u 0 4595.005u {vdd}
+ 4600u {vdd} 4600.005u 0 4605u 0 4605.005u {vdd} 4610u {vdd} 4610.005u 0 4615u 0
+ 4615.005u {vdd} 4620u {vdd} 4620.005u 0 4625u 0 4625.005u {vdd} 4630u {vdd} 4630.005u 0
+ 4635u 0 4635.005u {vdd} 4640u {vdd} 4640.005u 0 4645u 0 4645.005u {vdd} 4650u {vdd}
+ 4650.005u 0 4655u 0 4655.005u {vdd} 4660u {vdd} 4660.005u 0 4665u 0 4665.005u {vdd}
+ 4670u {vdd} 4670.005u 0 4675u 0 4675.005u {vdd} 4680u {vdd} 4680.005u 0 4685u 0
+ 4685.005u {vdd} 4690u {vdd} 4690.005u 0 4695u 0 4695.005u {vdd} 4700u {vdd} 4700.005u 0
+ 4705u 0 4705.005u {vdd} 4710u {vdd} 4710.005u 0 4715u 0 4715.005u {vdd} 4720u {vdd}
+ 4720.005u 0 4725u 0 4725.005u {vdd} 4730u {vdd} 4730.005u 0 4735u 0 4735.005u {vdd}
+ 4740u {vdd} 4740.005u 0 4745u 0 4745.005u {vdd} 4750u {vdd} 4750.005u 0 4755u 0
+ 4755.005u {vdd} 4760u {vdd} 4760.005u 0 4765u 0 4765.005u {vdd} 4770u {vdd} 4770.005u 0
+ 4775u 0 4775.005u {vdd} 4780u {vdd} 4780.005u 0 4785u 0 4785.005u {vdd} 4790u {vdd}
+ 4790.005u 0 4795u 0 4795.005u {vdd} 4800u {vdd} 4800.005u 0 4805u 0 4805.005u {vdd}
+ 4810u {vdd} 4810.005u 0 4815u 0 4815.005u {vdd} 4820u {vdd} 4820.005u 0 4825u 0
+ 4825.005u {vdd} 4830u {vdd} 4830.005u 0 4835u 0 4835.005u {vdd} 4840u {vdd} 4840.005u 0
+ 4845u 0 4845.005u {vdd} 4850u {vdd} 4850.005u 0 4855u 0 4855.005u {vdd} 4860u {vdd}
+ 4860.005u 0 4865u 0 4865.005u {vdd} 4870u {vdd} 4870.005u 0 4875u 0 4875.005u {vdd}
+ 4880u {vdd} 4880.005u 0 4885u 0 4885.005u {vdd} 4890u {vdd} 4890.005u 0 4895u 0
+ 4895.005u {vdd} 4900u {vdd} 4900.005u 0 4905u 0 4905.005u {vdd} 4910u {vdd} 4910.005u 0
+ 4915u 0 4915.005u {vdd} 4920u {vdd} 4920.005u 0 4925u 0 4925.005u {vdd} 4930u {vdd}
+ 4930.005u 0 4935u 0 4935.005u {vdd} 4940u {vdd} 4940.005u 0 4945u 0 4945.005u {vdd}
+ 4950u {vdd} 4950.005u 0 4955u 0 4955.005u {vdd} 4960u {vdd} 4960.005u 0 4965u 0
+ 4965.005u {vdd} 4970u {vdd} 4970.005u 0 4975u 0 4975.005u {vdd} 4980u {vdd} 4980.005u 0
+ 4985u 0 4985.005u {vdd} 4990u {vdd} 4990.005u 0 4995u 0 4995.005u {vdd} 5000u {vdd}
+ 5000.005u 0 5005u 0 5005.005u {vdd} 5010u {vdd} 5010.005u 0 5015u 0 5015.005u {vdd}
+ 5020u {vdd} 5020.005u 0 5025u 0 5025.005u {vdd} 5030u {vdd} 5030.005u 0 5035u 0
+ 5035.005u {vdd} 5040u {vdd} 5040.005u 0 5045u 0 5045.005u {vdd} 5050u {vdd} 5050.005u 0
+ 5055u 0 5055.005u {vdd} 5060u {vdd} 5060.005u 0 5065u 0 5065.005u {vdd} 5070u {vdd}
+ 5070.005u 0 5075u 0 5075.005u {vdd} 5080u {vdd} 5080.005u 0 5085u 0 5085.005u {vdd}
+ 5090u {vdd} 5090.005u 0 5095u 0 5095.005u {vdd} 5100u {vdd} 5100.005u 0 5105u 0
+ 5105.005u {vdd} 5110u {vdd} 5110.005u 0 5115u 0 5115.005u {vdd} 5120u {vdd} 5120.005u 0
+ 5125u 0 5125.005u {vdd} 5130u {vdd} 5130.005u 0 5135u 0 5135.005u {vdd} 5140u {vdd}
+ 5140.005u 0 5145u 0 5145.005u {vdd} 5150u {vdd} 5150.005u 0 5155u 0 5155.005u {vdd}
+ 5160u {vdd} 5160.005u 0 5165u 0 5165.005u {vdd} 5170u {vdd} 5170.005u 0 5175u 0
+ 5175.005u {vdd} 5180u {vdd} 5180.005u 0 5185u 0 5185.005u {vdd} 5190u {vdd} 5190.005u 0
+ 5195u 0 5195.005u {vdd} 5200u {vdd} 5200.005u 0)
