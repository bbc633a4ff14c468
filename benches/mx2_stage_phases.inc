* ------------------------------------------------------------------
* mx2_stage_phases.inc  switch lines of the stage bench
* ------------------------------------------------------------------
* Written by scripts/stage_phases.py; edit that script, not this file.
Vlmxrst l_mxrst 0 pwl(
+ 0 0
+ {tramp} {vdd}
+ {tstart + 121.0n} {vdd}
+ {tstart + 121.3n} 0
+ {tstart + 252.0n} 0
+ {tstart + 252.3n} {vdd}
+ {tstart + 371.0n} {vdd}
+ {tstart + 371.3n} 0
+ {tstart + 502.0n} 0
+ {tstart + 502.3n} {vdd}
+ {tstart + 621.0n} {vdd}
+ {tstart + 621.3n} 0
+ {tstart + 752.0n} 0
+ {tstart + 752.3n} {vdd}
+ {tstart + 871.0n} {vdd}
+ {tstart + 871.3n} 0
+ {tstart + 1002.0n} 0
+ {tstart + 1002.3n} {vdd}
+ {tstart + 1121.0n} {vdd}
+ {tstart + 1121.3n} 0
+ {tstart + 1252.0n} 0
+ {tstart + 1252.3n} {vdd}
+ {tstart + 1371.0n} {vdd}
+ {tstart + 1371.3n} 0
+ {tstart + 1502.0n} 0
+ {tstart + 1502.3n} {vdd}
+ {tstart + 1621.0n} {vdd}
+ {tstart + 1621.3n} 0
+ {tstart + 1752.0n} 0
+ {tstart + 1752.3n} {vdd}
+ {tstart + 1871.0n} {vdd}
+ {tstart + 1871.3n} 0
+ {tstart + 2002.0n} 0
+ {tstart + 2002.3n} {vdd}
+ {tstart + 2121.0n} {vdd}
+ {tstart + 2121.3n} 0
+ {tstart + 2252.0n} 0
+ {tstart + 2252.3n} {vdd}
+ {tstart + 2371.0n} {vdd}
+ {tstart + 2371.3n} 0
+ {tstart + 2502.0n} 0
+ {tstart + 2502.3n} {vdd}
+ {tstart + 2621.0n} {vdd}
+ {tstart + 2621.3n} 0
+ {tstart + 2752.0n} 0
+ {tstart + 2752.3n} {vdd}
+ {tstart + 2871.0n} {vdd}
+ {tstart + 2871.3n} 0
+ {tstart + 3002.0n} 0
+ {tstart + 3002.3n} {vdd}
+ {tstart + 3121.0n} {vdd}
+ {tstart + 3121.3n} 0
+ {tstart + 3252.0n} 0
+ {tstart + 3252.3n} {vdd}
+ {tstart + 3371.0n} {vdd}
+ {tstart + 3371.3n} 0
+ )
Vlcsin l_csin 0 pwl(
+ 0 0
+ {tramp} {vdd}
+ {tstart + 123.0n} {vdd}
+ {tstart + 123.3n} 0
+ {tstart + 252.0n} 0
+ {tstart + 252.3n} {vdd}
+ {tstart + 373.0n} {vdd}
+ {tstart + 373.3n} 0
+ {tstart + 502.0n} 0
+ {tstart + 502.3n} {vdd}
+ {tstart + 623.0n} {vdd}
+ {tstart + 623.3n} 0
+ {tstart + 752.0n} 0
+ {tstart + 752.3n} {vdd}
+ {tstart + 873.0n} {vdd}
+ {tstart + 873.3n} 0
+ {tstart + 1002.0n} 0
+ {tstart + 1002.3n} {vdd}
+ {tstart + 1123.0n} {vdd}
+ {tstart + 1123.3n} 0
+ {tstart + 1252.0n} 0
+ {tstart + 1252.3n} {vdd}
+ {tstart + 1373.0n} {vdd}
+ {tstart + 1373.3n} 0
+ {tstart + 1502.0n} 0
+ {tstart + 1502.3n} {vdd}
+ {tstart + 1623.0n} {vdd}
+ {tstart + 1623.3n} 0
+ {tstart + 1752.0n} 0
+ {tstart + 1752.3n} {vdd}
+ {tstart + 1873.0n} {vdd}
+ {tstart + 1873.3n} 0
+ {tstart + 2002.0n} 0
+ {tstart + 2002.3n} {vdd}
+ {tstart + 2123.0n} {vdd}
+ {tstart + 2123.3n} 0
+ {tstart + 2252.0n} 0
+ {tstart + 2252.3n} {vdd}
+ {tstart + 2373.0n} {vdd}
+ {tstart + 2373.3n} 0
+ {tstart + 2502.0n} 0
+ {tstart + 2502.3n} {vdd}
+ {tstart + 2623.0n} {vdd}
+ {tstart + 2623.3n} 0
+ {tstart + 2752.0n} 0
+ {tstart + 2752.3n} {vdd}
+ {tstart + 2873.0n} {vdd}
+ {tstart + 2873.3n} 0
+ {tstart + 3002.0n} 0
+ {tstart + 3002.3n} {vdd}
+ {tstart + 3123.0n} {vdd}
+ {tstart + 3123.3n} 0
+ {tstart + 3252.0n} 0
+ {tstart + 3252.3n} {vdd}
+ {tstart + 3373.0n} {vdd}
+ {tstart + 3373.3n} 0
+ )
Vlcfx l_cfx 0 pwl(
+ 0 0
+ {tramp} {vdd}
+ {tstart + 123.0n} {vdd}
+ {tstart + 123.3n} 0
+ {tstart + 127.0n} 0
+ {tstart + 127.3n} {vdd}
+ {tstart + 246.0n} {vdd}
+ {tstart + 246.3n} 0
+ {tstart + 377.0n} 0
+ {tstart + 377.3n} {vdd}
+ {tstart + 496.0n} {vdd}
+ {tstart + 496.3n} 0
+ {tstart + 502.0n} 0
+ {tstart + 502.3n} {vdd}
+ {tstart + 623.0n} {vdd}
+ {tstart + 623.3n} 0
+ {tstart + 627.0n} 0
+ {tstart + 627.3n} {vdd}
+ {tstart + 746.0n} {vdd}
+ {tstart + 746.3n} 0
+ {tstart + 877.0n} 0
+ {tstart + 877.3n} {vdd}
+ {tstart + 996.0n} {vdd}
+ {tstart + 996.3n} 0
+ {tstart + 1002.0n} 0
+ {tstart + 1002.3n} {vdd}
+ {tstart + 1123.0n} {vdd}
+ {tstart + 1123.3n} 0
+ {tstart + 1127.0n} 0
+ {tstart + 1127.3n} {vdd}
+ {tstart + 1246.0n} {vdd}
+ {tstart + 1246.3n} 0
+ {tstart + 1377.0n} 0
+ {tstart + 1377.3n} {vdd}
+ {tstart + 1496.0n} {vdd}
+ {tstart + 1496.3n} 0
+ {tstart + 1502.0n} 0
+ {tstart + 1502.3n} {vdd}
+ {tstart + 1623.0n} {vdd}
+ {tstart + 1623.3n} 0
+ {tstart + 1627.0n} 0
+ {tstart + 1627.3n} {vdd}
+ {tstart + 1746.0n} {vdd}
+ {tstart + 1746.3n} 0
+ {tstart + 1877.0n} 0
+ {tstart + 1877.3n} {vdd}
+ {tstart + 1996.0n} {vdd}
+ {tstart + 1996.3n} 0
+ {tstart + 2002.0n} 0
+ {tstart + 2002.3n} {vdd}
+ {tstart + 2123.0n} {vdd}
+ {tstart + 2123.3n} 0
+ {tstart + 2127.0n} 0
+ {tstart + 2127.3n} {vdd}
+ {tstart + 2246.0n} {vdd}
+ {tstart + 2246.3n} 0
+ {tstart + 2377.0n} 0
+ {tstart + 2377.3n} {vdd}
+ {tstart + 2496.0n} {vdd}
+ {tstart + 2496.3n} 0
+ {tstart + 2502.0n} 0
+ {tstart + 2502.3n} {vdd}
+ {tstart + 2623.0n} {vdd}
+ {tstart + 2623.3n} 0
+ {tstart + 2627.0n} 0
+ {tstart + 2627.3n} {vdd}
+ {tstart + 2746.0n} {vdd}
+ {tstart + 2746.3n} 0
+ {tstart + 2877.0n} 0
+ {tstart + 2877.3n} {vdd}
+ {tstart + 2996.0n} {vdd}
+ {tstart + 2996.3n} 0
+ {tstart + 3002.0n} 0
+ {tstart + 3002.3n} {vdd}
+ {tstart + 3123.0n} {vdd}
+ {tstart + 3123.3n} 0
+ {tstart + 3127.0n} 0
+ {tstart + 3127.3n} {vdd}
+ {tstart + 3246.0n} {vdd}
+ {tstart + 3246.3n} 0
+ {tstart + 3377.0n} 0
+ {tstart + 3377.3n} {vdd}
+ {tstart + 3496.0n} {vdd}
+ {tstart + 3496.3n} 0
+ )
Vlcfout l_cfout 0 pwl(
+ 0 0
+ {tramp} 0
+ {tstart + 127.0n} 0
+ {tstart + 127.3n} {vdd}
+ {tstart + 248.0n} {vdd}
+ {tstart + 248.3n} 0
+ {tstart + 627.0n} 0
+ {tstart + 627.3n} {vdd}
+ {tstart + 748.0n} {vdd}
+ {tstart + 748.3n} 0
+ {tstart + 1127.0n} 0
+ {tstart + 1127.3n} {vdd}
+ {tstart + 1248.0n} {vdd}
+ {tstart + 1248.3n} 0
+ {tstart + 1627.0n} 0
+ {tstart + 1627.3n} {vdd}
+ {tstart + 1748.0n} {vdd}
+ {tstart + 1748.3n} 0
+ {tstart + 2127.0n} 0
+ {tstart + 2127.3n} {vdd}
+ {tstart + 2248.0n} {vdd}
+ {tstart + 2248.3n} 0
+ {tstart + 2627.0n} 0
+ {tstart + 2627.3n} {vdd}
+ {tstart + 2748.0n} {vdd}
+ {tstart + 2748.3n} 0
+ {tstart + 3127.0n} 0
+ {tstart + 3127.3n} {vdd}
+ {tstart + 3248.0n} {vdd}
+ {tstart + 3248.3n} 0
+ )
Vlcsrefp l_csrefp 0 pwl(
+ 0 0
+ {tramp} 0
+ {tstart + 1627.0n} 0
+ {tstart + 1627.3n} {vdd}
+ {tstart + 1748.0n} {vdd}
+ {tstart + 1748.3n} 0
+ {tstart + 2127.0n} 0
+ {tstart + 2127.3n} {vdd}
+ {tstart + 2248.0n} {vdd}
+ {tstart + 2248.3n} 0
+ )
Vlcsrefn l_csrefn 0 pwl(
+ 0 0
+ {tramp} 0
+ {tstart + 2627.0n} 0
+ {tstart + 2627.3n} {vdd}
+ {tstart + 2748.0n} {vdd}
+ {tstart + 2748.3n} 0
+ {tstart + 3127.0n} 0
+ {tstart + 3127.3n} {vdd}
+ {tstart + 3248.0n} {vdd}
+ {tstart + 3248.3n} 0
+ )
Vlcsrefz l_csrefz 0 pwl(
+ 0 0
+ {tramp} 0
+ {tstart + 127.0n} 0
+ {tstart + 127.3n} {vdd}
+ {tstart + 248.0n} {vdd}
+ {tstart + 248.3n} 0
+ {tstart + 627.0n} 0
+ {tstart + 627.3n} {vdd}
+ {tstart + 748.0n} {vdd}
+ {tstart + 748.3n} 0
+ {tstart + 1127.0n} 0
+ {tstart + 1127.3n} {vdd}
+ {tstart + 1248.0n} {vdd}
+ {tstart + 1248.3n} 0
+ )
Vlcsout l_csout 0 pwl(
+ 0 0
+ {tramp} 0
+ {tstart + 377.0n} 0
+ {tstart + 377.3n} {vdd}
+ {tstart + 498.0n} {vdd}
+ {tstart + 498.3n} 0
+ {tstart + 877.0n} 0
+ {tstart + 877.3n} {vdd}
+ {tstart + 998.0n} {vdd}
+ {tstart + 998.3n} 0
+ {tstart + 1377.0n} 0
+ {tstart + 1377.3n} {vdd}
+ {tstart + 1498.0n} {vdd}
+ {tstart + 1498.3n} 0
+ {tstart + 1877.0n} 0
+ {tstart + 1877.3n} {vdd}
+ {tstart + 1998.0n} {vdd}
+ {tstart + 1998.3n} 0
+ {tstart + 2377.0n} 0
+ {tstart + 2377.3n} {vdd}
+ {tstart + 2498.0n} {vdd}
+ {tstart + 2498.3n} 0
+ {tstart + 2877.0n} 0
+ {tstart + 2877.3n} {vdd}
+ {tstart + 2998.0n} {vdd}
+ {tstart + 2998.3n} 0
+ {tstart + 3377.0n} 0
+ {tstart + 3377.3n} {vdd}
+ {tstart + 3498.0n} {vdd}
+ {tstart + 3498.3n} 0
+ )
Vlcfcm l_cfcm 0 pwl(
+ 0 0
+ {tramp} {vdd}
+ {tstart + 123.0n} {vdd}
+ {tstart + 123.3n} 0
+ {tstart + 252.0n} 0
+ {tstart + 252.3n} {vdd}
+ {tstart + 373.0n} {vdd}
+ {tstart + 373.3n} 0
+ {tstart + 377.0n} 0
+ {tstart + 377.3n} {vdd}
+ {tstart + 498.0n} {vdd}
+ {tstart + 498.3n} 0
+ {tstart + 502.0n} 0
+ {tstart + 502.3n} {vdd}
+ {tstart + 623.0n} {vdd}
+ {tstart + 623.3n} 0
+ {tstart + 752.0n} 0
+ {tstart + 752.3n} {vdd}
+ {tstart + 873.0n} {vdd}
+ {tstart + 873.3n} 0
+ {tstart + 877.0n} 0
+ {tstart + 877.3n} {vdd}
+ {tstart + 998.0n} {vdd}
+ {tstart + 998.3n} 0
+ {tstart + 1002.0n} 0
+ {tstart + 1002.3n} {vdd}
+ {tstart + 1123.0n} {vdd}
+ {tstart + 1123.3n} 0
+ {tstart + 1252.0n} 0
+ {tstart + 1252.3n} {vdd}
+ {tstart + 1373.0n} {vdd}
+ {tstart + 1373.3n} 0
+ {tstart + 1377.0n} 0
+ {tstart + 1377.3n} {vdd}
+ {tstart + 1498.0n} {vdd}
+ {tstart + 1498.3n} 0
+ {tstart + 1502.0n} 0
+ {tstart + 1502.3n} {vdd}
+ {tstart + 1623.0n} {vdd}
+ {tstart + 1623.3n} 0
+ {tstart + 1752.0n} 0
+ {tstart + 1752.3n} {vdd}
+ {tstart + 1873.0n} {vdd}
+ {tstart + 1873.3n} 0
+ {tstart + 1877.0n} 0
+ {tstart + 1877.3n} {vdd}
+ {tstart + 1998.0n} {vdd}
+ {tstart + 1998.3n} 0
+ {tstart + 2002.0n} 0
+ {tstart + 2002.3n} {vdd}
+ {tstart + 2123.0n} {vdd}
+ {tstart + 2123.3n} 0
+ {tstart + 2252.0n} 0
+ {tstart + 2252.3n} {vdd}
+ {tstart + 2373.0n} {vdd}
+ {tstart + 2373.3n} 0
+ {tstart + 2377.0n} 0
+ {tstart + 2377.3n} {vdd}
+ {tstart + 2498.0n} {vdd}
+ {tstart + 2498.3n} 0
+ {tstart + 2502.0n} 0
+ {tstart + 2502.3n} {vdd}
+ {tstart + 2623.0n} {vdd}
+ {tstart + 2623.3n} 0
+ {tstart + 2752.0n} 0
+ {tstart + 2752.3n} {vdd}
+ {tstart + 2873.0n} {vdd}
+ {tstart + 2873.3n} 0
+ {tstart + 2877.0n} 0
+ {tstart + 2877.3n} {vdd}
+ {tstart + 2998.0n} {vdd}
+ {tstart + 2998.3n} 0
+ {tstart + 3002.0n} 0
+ {tstart + 3002.3n} {vdd}
+ {tstart + 3123.0n} {vdd}
+ {tstart + 3123.3n} 0
+ {tstart + 3252.0n} 0
+ {tstart + 3252.3n} {vdd}
+ {tstart + 3373.0n} {vdd}
+ {tstart + 3373.3n} 0
+ {tstart + 3377.0n} 0
+ {tstart + 3377.3n} {vdd}
+ {tstart + 3498.0n} {vdd}
+ {tstart + 3498.3n} 0
+ )
Vlmxrstb l_mxrstb 0 pwl(
+ 0 0
+ {tramp} 0
+ {tstart + 121.0n} 0
+ {tstart + 121.3n} {vdd}
+ {tstart + 252.0n} {vdd}
+ {tstart + 252.3n} 0
+ {tstart + 371.0n} 0
+ {tstart + 371.3n} {vdd}
+ {tstart + 502.0n} {vdd}
+ {tstart + 502.3n} 0
+ {tstart + 621.0n} 0
+ {tstart + 621.3n} {vdd}
+ {tstart + 752.0n} {vdd}
+ {tstart + 752.3n} 0
+ {tstart + 871.0n} 0
+ {tstart + 871.3n} {vdd}
+ {tstart + 1002.0n} {vdd}
+ {tstart + 1002.3n} 0
+ {tstart + 1121.0n} 0
+ {tstart + 1121.3n} {vdd}
+ {tstart + 1252.0n} {vdd}
+ {tstart + 1252.3n} 0
+ {tstart + 1371.0n} 0
+ {tstart + 1371.3n} {vdd}
+ {tstart + 1502.0n} {vdd}
+ {tstart + 1502.3n} 0
+ {tstart + 1621.0n} 0
+ {tstart + 1621.3n} {vdd}
+ {tstart + 1752.0n} {vdd}
+ {tstart + 1752.3n} 0
+ {tstart + 1871.0n} 0
+ {tstart + 1871.3n} {vdd}
+ {tstart + 2002.0n} {vdd}
+ {tstart + 2002.3n} 0
+ {tstart + 2121.0n} 0
+ {tstart + 2121.3n} {vdd}
+ {tstart + 2252.0n} {vdd}
+ {tstart + 2252.3n} 0
+ {tstart + 2371.0n} 0
+ {tstart + 2371.3n} {vdd}
+ {tstart + 2502.0n} {vdd}
+ {tstart + 2502.3n} 0
+ {tstart + 2621.0n} 0
+ {tstart + 2621.3n} {vdd}
+ {tstart + 2752.0n} {vdd}
+ {tstart + 2752.3n} 0
+ {tstart + 2871.0n} 0
+ {tstart + 2871.3n} {vdd}
+ {tstart + 3002.0n} {vdd}
+ {tstart + 3002.3n} 0
+ {tstart + 3121.0n} 0
+ {tstart + 3121.3n} {vdd}
+ {tstart + 3252.0n} {vdd}
+ {tstart + 3252.3n} 0
+ {tstart + 3371.0n} 0
+ {tstart + 3371.3n} {vdd}
+ )
Vlcsinb l_csinb 0 pwl(
+ 0 0
+ {tramp} 0
+ {tstart + 123.0n} 0
+ {tstart + 123.3n} {vdd}
+ {tstart + 252.0n} {vdd}
+ {tstart + 252.3n} 0
+ {tstart + 373.0n} 0
+ {tstart + 373.3n} {vdd}
+ {tstart + 502.0n} {vdd}
+ {tstart + 502.3n} 0
+ {tstart + 623.0n} 0
+ {tstart + 623.3n} {vdd}
+ {tstart + 752.0n} {vdd}
+ {tstart + 752.3n} 0
+ {tstart + 873.0n} 0
+ {tstart + 873.3n} {vdd}
+ {tstart + 1002.0n} {vdd}
+ {tstart + 1002.3n} 0
+ {tstart + 1123.0n} 0
+ {tstart + 1123.3n} {vdd}
+ {tstart + 1252.0n} {vdd}
+ {tstart + 1252.3n} 0
+ {tstart + 1373.0n} 0
+ {tstart + 1373.3n} {vdd}
+ {tstart + 1502.0n} {vdd}
+ {tstart + 1502.3n} 0
+ {tstart + 1623.0n} 0
+ {tstart + 1623.3n} {vdd}
+ {tstart + 1752.0n} {vdd}
+ {tstart + 1752.3n} 0
+ {tstart + 1873.0n} 0
+ {tstart + 1873.3n} {vdd}
+ {tstart + 2002.0n} {vdd}
+ {tstart + 2002.3n} 0
+ {tstart + 2123.0n} 0
+ {tstart + 2123.3n} {vdd}
+ {tstart + 2252.0n} {vdd}
+ {tstart + 2252.3n} 0
+ {tstart + 2373.0n} 0
+ {tstart + 2373.3n} {vdd}
+ {tstart + 2502.0n} {vdd}
+ {tstart + 2502.3n} 0
+ {tstart + 2623.0n} 0
+ {tstart + 2623.3n} {vdd}
+ {tstart + 2752.0n} {vdd}
+ {tstart + 2752.3n} 0
+ {tstart + 2873.0n} 0
+ {tstart + 2873.3n} {vdd}
+ {tstart + 3002.0n} {vdd}
+ {tstart + 3002.3n} 0
+ {tstart + 3123.0n} 0
+ {tstart + 3123.3n} {vdd}
+ {tstart + 3252.0n} {vdd}
+ {tstart + 3252.3n} 0
+ {tstart + 3373.0n} 0
+ {tstart + 3373.3n} {vdd}
+ )
Vlcfoutb l_cfoutb 0 pwl(
+ 0 0
+ {tramp} {vdd}
+ {tstart + 127.0n} {vdd}
+ {tstart + 127.3n} 0
+ {tstart + 248.0n} 0
+ {tstart + 248.3n} {vdd}
+ {tstart + 627.0n} {vdd}
+ {tstart + 627.3n} 0
+ {tstart + 748.0n} 0
+ {tstart + 748.3n} {vdd}
+ {tstart + 1127.0n} {vdd}
+ {tstart + 1127.3n} 0
+ {tstart + 1248.0n} 0
+ {tstart + 1248.3n} {vdd}
+ {tstart + 1627.0n} {vdd}
+ {tstart + 1627.3n} 0
+ {tstart + 1748.0n} 0
+ {tstart + 1748.3n} {vdd}
+ {tstart + 2127.0n} {vdd}
+ {tstart + 2127.3n} 0
+ {tstart + 2248.0n} 0
+ {tstart + 2248.3n} {vdd}
+ {tstart + 2627.0n} {vdd}
+ {tstart + 2627.3n} 0
+ {tstart + 2748.0n} 0
+ {tstart + 2748.3n} {vdd}
+ {tstart + 3127.0n} {vdd}
+ {tstart + 3127.3n} 0
+ {tstart + 3248.0n} 0
+ {tstart + 3248.3n} {vdd}
+ )
Vlcsrefpb l_csrefpb 0 pwl(
+ 0 0
+ {tramp} {vdd}
+ {tstart + 1627.0n} {vdd}
+ {tstart + 1627.3n} 0
+ {tstart + 1748.0n} 0
+ {tstart + 1748.3n} {vdd}
+ {tstart + 2127.0n} {vdd}
+ {tstart + 2127.3n} 0
+ {tstart + 2248.0n} 0
+ {tstart + 2248.3n} {vdd}
+ )
Vlcsrefnb l_csrefnb 0 pwl(
+ 0 0
+ {tramp} {vdd}
+ {tstart + 2627.0n} {vdd}
+ {tstart + 2627.3n} 0
+ {tstart + 2748.0n} 0
+ {tstart + 2748.3n} {vdd}
+ {tstart + 3127.0n} {vdd}
+ {tstart + 3127.3n} 0
+ {tstart + 3248.0n} 0
+ {tstart + 3248.3n} {vdd}
+ )
Vlcsrefzb l_csrefzb 0 pwl(
+ 0 0
+ {tramp} {vdd}
+ {tstart + 127.0n} {vdd}
+ {tstart + 127.3n} 0
+ {tstart + 248.0n} 0
+ {tstart + 248.3n} {vdd}
+ {tstart + 627.0n} {vdd}
+ {tstart + 627.3n} 0
+ {tstart + 748.0n} 0
+ {tstart + 748.3n} {vdd}
+ {tstart + 1127.0n} {vdd}
+ {tstart + 1127.3n} 0
+ {tstart + 1248.0n} 0
+ {tstart + 1248.3n} {vdd}
+ )
Vlcsoutb l_csoutb 0 pwl(
+ 0 0
+ {tramp} {vdd}
+ {tstart + 377.0n} {vdd}
+ {tstart + 377.3n} 0
+ {tstart + 498.0n} 0
+ {tstart + 498.3n} {vdd}
+ {tstart + 877.0n} {vdd}
+ {tstart + 877.3n} 0
+ {tstart + 998.0n} 0
+ {tstart + 998.3n} {vdd}
+ {tstart + 1377.0n} {vdd}
+ {tstart + 1377.3n} 0
+ {tstart + 1498.0n} 0
+ {tstart + 1498.3n} {vdd}
+ {tstart + 1877.0n} {vdd}
+ {tstart + 1877.3n} 0
+ {tstart + 1998.0n} 0
+ {tstart + 1998.3n} {vdd}
+ {tstart + 2377.0n} {vdd}
+ {tstart + 2377.3n} 0
+ {tstart + 2498.0n} 0
+ {tstart + 2498.3n} {vdd}
+ {tstart + 2877.0n} {vdd}
+ {tstart + 2877.3n} 0
+ {tstart + 2998.0n} 0
+ {tstart + 2998.3n} {vdd}
+ {tstart + 3377.0n} {vdd}
+ {tstart + 3377.3n} 0
+ {tstart + 3498.0n} 0
+ {tstart + 3498.3n} {vdd}
+ )
Vlcfcmb l_cfcmb 0 pwl(
+ 0 0
+ {tramp} 0
+ {tstart + 123.0n} 0
+ {tstart + 123.3n} {vdd}
+ {tstart + 252.0n} {vdd}
+ {tstart + 252.3n} 0
+ {tstart + 373.0n} 0
+ {tstart + 373.3n} {vdd}
+ {tstart + 377.0n} {vdd}
+ {tstart + 377.3n} 0
+ {tstart + 498.0n} 0
+ {tstart + 498.3n} {vdd}
+ {tstart + 502.0n} {vdd}
+ {tstart + 502.3n} 0
+ {tstart + 623.0n} 0
+ {tstart + 623.3n} {vdd}
+ {tstart + 752.0n} {vdd}
+ {tstart + 752.3n} 0
+ {tstart + 873.0n} 0
+ {tstart + 873.3n} {vdd}
+ {tstart + 877.0n} {vdd}
+ {tstart + 877.3n} 0
+ {tstart + 998.0n} 0
+ {tstart + 998.3n} {vdd}
+ {tstart + 1002.0n} {vdd}
+ {tstart + 1002.3n} 0
+ {tstart + 1123.0n} 0
+ {tstart + 1123.3n} {vdd}
+ {tstart + 1252.0n} {vdd}
+ {tstart + 1252.3n} 0
+ {tstart + 1373.0n} 0
+ {tstart + 1373.3n} {vdd}
+ {tstart + 1377.0n} {vdd}
+ {tstart + 1377.3n} 0
+ {tstart + 1498.0n} 0
+ {tstart + 1498.3n} {vdd}
+ {tstart + 1502.0n} {vdd}
+ {tstart + 1502.3n} 0
+ {tstart + 1623.0n} 0
+ {tstart + 1623.3n} {vdd}
+ {tstart + 1752.0n} {vdd}
+ {tstart + 1752.3n} 0
+ {tstart + 1873.0n} 0
+ {tstart + 1873.3n} {vdd}
+ {tstart + 1877.0n} {vdd}
+ {tstart + 1877.3n} 0
+ {tstart + 1998.0n} 0
+ {tstart + 1998.3n} {vdd}
+ {tstart + 2002.0n} {vdd}
+ {tstart + 2002.3n} 0
+ {tstart + 2123.0n} 0
+ {tstart + 2123.3n} {vdd}
+ {tstart + 2252.0n} {vdd}
+ {tstart + 2252.3n} 0
+ {tstart + 2373.0n} 0
+ {tstart + 2373.3n} {vdd}
+ {tstart + 2377.0n} {vdd}
+ {tstart + 2377.3n} 0
+ {tstart + 2498.0n} 0
+ {tstart + 2498.3n} {vdd}
+ {tstart + 2502.0n} {vdd}
+ {tstart + 2502.3n} 0
+ {tstart + 2623.0n} 0
+ {tstart + 2623.3n} {vdd}
+ {tstart + 2752.0n} {vdd}
+ {tstart + 2752.3n} 0
+ {tstart + 2873.0n} 0
+ {tstart + 2873.3n} {vdd}
+ {tstart + 2877.0n} {vdd}
+ {tstart + 2877.3n} 0
+ {tstart + 2998.0n} 0
+ {tstart + 2998.3n} {vdd}
+ {tstart + 3002.0n} {vdd}
+ {tstart + 3002.3n} 0
+ {tstart + 3123.0n} 0
+ {tstart + 3123.3n} {vdd}
+ {tstart + 3252.0n} {vdd}
+ {tstart + 3252.3n} 0
+ {tstart + 3373.0n} 0
+ {tstart + 3373.3n} {vdd}
+ {tstart + 3377.0n} {vdd}
+ {tstart + 3377.3n} 0
+ {tstart + 3498.0n} 0
+ {tstart + 3498.3n} {vdd}
+ )
