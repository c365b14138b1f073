[IBIS Ver]      5.0
[File Name]     sg13g2_iopadinout30ma.ibs
[File Rev]      1.0
[Date]          2026-12-22
[Source] inbisfit 0.1.0 from ngspice-45 runs of ihp-sg13g2 [Unreleased] -
         2024-10-14, sg13g2_io.spi sha256 c2cfa1222680
[Notes]
         typ: tt, iovdd 3.3 V, vdd 1.2 V, 25 C.
         min: ss, iovdd 3 V, vdd 1.08 V, 125 C.
         max: ff, iovdd 3.6 V, vdd 1.32 V, -40 C.
         Every table comes from ngspice runs of the kit netlist at the condition
           of its own column.
         Every run includes a copy of the kit's diodes.lib with the transit time
           of darea and dperim set to 0, because ngspice-45 cannot finish a pad
           transient with the kit's 0.7 us.
         Waveform time 0 lies 0.5 ns before the 50% point of a 100 ps ramp on
           c2p.
         Package parasitics are not modelled yet and are zero.
         The clamps are the sweep with c2p_en low, split at Vcc into the ground
           clamp below and the power clamp above. The pulldown and pullup are
           the low and high sweeps less it, point by point from -1.2 V to Vcc +
           1.2 V, before the tables are extended.
         Vinl and Vinh are read at p2c, loaded with 10 fF, in DC sweeps of the
           pad up and down in 1 mV steps with the driver disabled. Vinl is the
           pad voltage below which p2c stays under 10% of vdd, and Vinh the one
           above which it stays over 90%. [Model Spec] gives them for each
           column.
         C_comp is the mean of the low, high and disabled states. In fF, for
           typ, min and max:
         low: 309.4, 321.3, 301.6.
         high: 503.4, 519.9, 495.8.
         disabled: 243.5, 257.3, 233.4.
         Made by: inbisfit build sg13g2_IOPadInOut30mA
[Disclaimer] This model is simulated from the open kit netlist with ngspice. It
         is provided as is and carries no warranty of any kind.

[Component]     sg13g2_IOPadInOut30mA
[Manufacturer]  IHP (sg13g2_io, open source kit)
[Package]
| package parasitics are not modelled yet
| variable                    typ          min          max
R_pkg                           0            0            0
L_pkg                           0            0            0
C_pkg                           0            0            0
[Pin]  signal_name          model_name
pad    pad                  sg13g2_iopadinout30ma
iovdd  iovdd                POWER
iovss  iovss                GND
vdd    vdd                  POWER
vss    vss                  GND

[Model]         sg13g2_iopadinout30ma
Model_type      I/O
Enable          Active-High
Vinl = 588.044m
Vinh = 589.69m
| variable                    typ          min          max
C_comp                   352.096f     366.169f     343.569f

[Voltage Range]               3.3            3          3.6
[Temperature Range]            25          125          -40

[Model Spec]
| variable                    typ          min          max
Vinl                     588.044m     560.006m       612.8m
Vinh                      589.69m     561.345m     614.789m

[Pulldown]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -58.0676m     -42.519m    -73.9154m
-1.175                  -30.7323m    -20.5225m    -41.6879m
-1.05                   -29.1667m    -19.2961m    -39.8117m
-950m                   -27.6683m     -18.159m     -37.968m
-825m                   -25.4474m    -16.5386m    -35.1819m
-725m                   -23.3728m    -15.0673m    -32.5797m
-650m                   -21.5917m    -13.8553m    -30.2072m
-600m                   -20.2589m     -12.986m    -28.4041m
-550m                   -18.8183m    -12.0518m    -26.4489m
-450m                    -15.678m    -10.0158m    -22.1341m
-325m                   -11.4729m    -7.27528m    -16.2961m
-200m                   -7.10264m    -4.46414m    -10.1544m
0                       -286.014f -8.09091e-20    -312.688f
100m                     3.45667m      2.1325m     5.01156m
200m                     6.74187m     4.13755m     9.82454m
275m                      9.0536m     5.53648m     13.2199m
350m                     11.2127m     6.83447m     16.4186m
425m                     13.2067m     8.02609m     19.3894m
500m                     15.0298m     9.10973m     22.1205m
575m                     16.6819m      10.087m     24.6088m
675m                     18.6278m     11.2323m     27.5567m
750m                     19.9058m     11.9811m     29.5041m
850m                     21.3895m     12.8471m     31.7773m
925m                     22.3535m     13.4078m     33.2617m
1.025                    23.4646m     14.0524m     34.9809m
1.125                    24.4081m     14.5984m     36.4477m
1.225                    25.2005m     15.0563m     37.6853m
1.35                     26.0221m     15.5306m     38.9734m
1.475                    26.6917m     15.9173m     40.0268m
1.675                    27.5231m     16.3985m     41.3378m
1.875                    28.1399m     16.7574m     42.3109m
2.1                      28.6581m     17.0614m     43.1261m
2.375                    29.1228m     17.3377m     43.8522m
2.65                     29.4665m     17.5456m      44.383m
2.975                    29.7739m     17.7354m       44.85m
4.1                      30.6035m     18.2935m     46.0089m
4.375                    30.9408m     18.4931m     46.4313m
4.625                    31.3349m     18.6768m     46.9976m
7.2                      35.5349m     20.5686m     55.7828m

[Pullup]
| voltage                  I(typ)       I(min)       I(max)
-3.6                       78.54m     43.8838m      114.11m
-1.175                   32.0163m     18.5698m     46.6726m
-1.05                    29.5276m      17.204m     43.0639m
-950m                    27.4098m      16.019m     40.0025m
-850m                    25.1997m     14.7458m     36.7874m
-750m                    22.8379m     13.4177m     33.1564m
-650m                    20.1549m     12.0267m     29.0969m
-550m                    17.1869m     10.4355m     24.6891m
-425m                     13.189m     8.17086m     18.8653m
-225m                    6.73017m     4.24006m     9.61804m
-125m                    3.66374m     2.31122m     5.23936m
0                     8.08815e-17  5.14996e-18     93.4509f
125m                    -3.46767m     -2.1995m    -4.97183m
225m                    -6.10099m    -3.87273m    -8.76047m
325m                    -8.59176m    -5.45298m    -12.3631m
425m                    -10.9323m    -6.93087m    -15.7735m
525m                    -13.1105m    -8.29528m    -18.9779m
625m                    -15.1163m    -9.53785m    -21.9636m
700m                    -16.5038m    -10.3871m    -24.0539m
800m                    -18.1965m     -11.409m    -26.6384m
900m                    -19.7122m    -12.3083m    -28.9914m
1                       -21.0577m    -13.0918m    -31.1174m
1.1                     -22.2433m    -13.7693m    -33.0254m
1.2                     -23.2817m    -14.3516m    -34.7275m
1.3                     -24.1869m    -14.8501m    -36.2384m
1.425                   -25.1532m    -15.3724m    -37.8828m
1.675                   -26.6371m    -16.1535m    -40.4807m
1.975                   -27.8445m    -16.7699m    -42.6679m
2.3                     -28.7004m    -17.1993m    -44.2609m
2.675                   -29.3411m    -17.5174m    -45.4689m
3.15                    -29.8522m    -17.7713m    -46.4371m
4.175                    -30.436m    -18.0685m    -47.5271m
7.2                     -31.5195m    -18.7066m    -49.2891m

[GND Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     -60.514m    -52.6673m    -71.3597m
-1.175                    -7.836m    -8.06086m    -9.00221m
-1.075                  -5.72487m    -6.26369m    -6.51326m
-975m                   -3.79064m    -4.57228m    -4.26652m
-900m                    -2.5105m    -3.39313m     -2.9433m
-825m                   -1.52509m    -2.30762m    -2.10041m
-725m                   -802.859u    -1.10347m     -1.0891m
-675m                   -519.783u     -676.01u    -679.321u
-625m                   -299.303u    -398.888u    -377.058u
-550m                     -96.48u    -160.668u    -110.091u
-450m                   -7.57777u    -29.4169u    -5.14517u
0                       -67.5718p    -2.77814n    -383.684p
7.2                      1.38687n     6.60821n     302.952p

[POWER Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     154.411m     154.506m     162.502m
-1.15                     17.918m     23.9949m     17.1147m
-1.05                    12.5442m     18.7722m     11.4465m
-975m                    8.76899m     14.9724m     7.61372m
-925m                    6.47641m     12.5244m      5.5322m
-900m                    5.43757m     11.3254m      4.7378m
-825m                    3.01603m      7.8824m     3.15363m
-775m                    2.11254m     5.75341m     2.36707m
-700m                    1.27355m     2.96937m     1.41839m
-625m                    694.602u     1.22193m     735.766u
-550m                    311.812u     509.702u     300.083u
-450m                    59.4202u     151.109u     39.9874u
0                     1.03527e-23   4.3427e-22  2.64956e-24
7.2                             0            0            0

[Ramp]
| variable                    typ          min          max
dV/dt_r              829.474m/804.852p 510.685m/1.17082n 1.19562/608.7p
dV/dt_f              845.426m/951.799p 513.35m/1.37712n 1.22017/705.421p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        1.23022n     66.4383n     5.42758n
705p                     174.965u     15.1649u     139.939u
1.125n                  -3.42321m     85.8911u      -12.01m
1.205n                  -5.04306m     98.4338u    -3.52067m
1.245n                  -6.03003m     97.2582u     6.93114m
1.275n                  -6.78967m      81.874u     18.4024m
1.315n                  -7.81451m     27.6272u     40.1566m
1.345n                  -8.81055m    -43.0583u      63.217m
1.375n                  -10.0724m    -139.848u     94.9404m
1.405n                   -10.872m    -260.014u     140.048m
1.425n                  -10.9533m     -352.14u     181.041m
1.435n                   -10.846m    -401.621u      205.49m
1.475n                   -9.3596m     -618.24u     318.728m
1.505n                  -7.02112m    -798.239u      394.16m
1.585n                   5.60719m    -1.33667m     567.329m
1.625n                   16.4051m    -1.63284m     654.007m
1.655n                   27.1038m    -1.86685m     719.665m
1.685n                   40.5843m    -2.11208m     785.732m
1.715n                   57.5421m    -2.37116m     852.303m
1.745n                   78.9253m    -2.64681m     918.559m
1.765n                    96.235m    -2.84179m      962.44m
1.795n                   127.677m    -3.15392m      1.02768
1.875n                   228.209m     -4.1131m      1.19575
1.925n                   283.421m    -4.78495m      1.29321
1.965n                   327.645m    -5.33724m      1.36705
2.025n                   395.559m     -6.2032m      1.46714
2.075n                   453.379m    -7.03064m      1.54081
2.135n                   523.804m     -7.9465m       1.6176
2.195n                   594.652m    -8.11902m      1.68239
2.235n                   641.674m      -7.583m      1.71952
2.275n                   688.204m    -6.41891m      1.75227
2.315n                   733.967m    -4.53977m       1.7811
2.365n                   789.676m    -1.04122m      1.81226
2.425n                   853.587m      5.1231m      1.84351
2.475n                   903.905m     12.1936m      1.86525
2.525n                   951.192m     21.3475m      1.88371
2.575n                   995.228m     32.9559m       1.8994
2.615n                    1.02804     44.3022m      1.91026
2.655n                     1.0587     57.7436m       1.9198
2.695n                    1.08714     73.5043m      1.92821
2.735n                    1.11322     91.6582m      1.93561
2.825n                    1.16497     135.796m      1.94923
2.915n                    1.20742     177.056m      1.95953
2.985n                    1.23472     210.196m      1.96579
3.055n                    1.25782     244.272m      1.97085
3.135n                    1.27985     284.094m      1.97546
3.215n                    1.29797     324.475m      1.97909
3.305n                    1.31454     370.006m      1.98226
3.395n                    1.32783     414.978m      1.98469
3.515n                    1.34155     472.904m      1.98707
3.615n                     1.3503     518.449m       1.9885
3.725n                    1.35775     564.843m      1.98965
3.835n                    1.36347     606.789m      1.99049
3.935n                     1.3675     640.829m      1.99105
4.045n                    1.37095     673.772m       1.9915
4.165n                    1.37381     704.583m      1.99186
4.295n                    1.37611     732.467m      1.99212
4.425n                     1.3778     755.347m      1.99231
4.565n                    1.37911     775.253m      1.99244
4.715n                    1.38011     792.113m      1.99253
4.885n                    1.38089     806.798m       1.9926
5.065n                    1.38143     818.424m      1.99264
5.265n                    1.38182     827.833m      1.99267
5.585n                    1.38216     837.535m      1.99269
5.985n                    1.38234     844.209m       1.9927
6.475n                    1.38242     848.143m       1.9927
7.165n                    1.38245     850.211m       1.9927
20n                       1.38246     851.142m       1.9927

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                         1.89096      2.14442      1.56638
585p                       1.8921      2.14525      1.56783
715p                      1.89019      2.14535      1.56062
755p                       1.8885       2.1452      1.56175
805p                      1.88628      2.14491      1.57336
845p                       1.8847      2.14463      1.59247
875p                      1.88412      2.14439      1.61319
895p                      1.88441      2.14422      1.63039
935p                      1.88742      2.14386      1.67428
955p                       1.8904      2.14366      1.70189
975p                      1.89451      2.14347      1.73413
995p                       1.8998      2.14326      1.77179
1.015n                    1.90633      2.14305      1.81557
1.035n                    1.91417      2.14283      1.86596
1.055n                    1.92337      2.14261      1.92297
1.075n                    1.93397      2.14238      1.98586
1.095n                    1.94606      2.14214      2.05414
1.125n                    1.96716      2.14176      2.16997
1.145n                    1.98337       2.1415      2.25629
1.165n                    2.00148      2.14122      2.34906
1.185n                    2.02166      2.14094      2.44745
1.205n                    2.04414      2.14065      2.55058
1.245n                    2.09677      2.14004      2.76733
1.265n                    2.12722      2.13975      2.87875
1.285n                    2.16048      2.13948      2.99019
1.305n                    2.19648      2.13927      3.09919
1.325n                    2.23509      2.13914       3.2018
1.345n                    2.27613      2.13914      3.29343
1.355n                    2.29746      2.13919      3.33418
1.365n                    2.31928       2.1393      3.37136
1.385n                    2.36437      2.13965      3.43511
1.395n                     2.3877      2.13991      3.46175
1.415n                    2.43615      2.14061      3.50485
1.425n                    2.46128      2.14107      3.52147
1.445n                    2.51329       2.1422      3.54564
1.465n                    2.56738      2.14365      3.55976
1.485n                    2.62322      2.14543      3.56773
1.535n                    2.76809      2.15153       3.5758
1.585n                     2.9144      2.16016      3.57973
1.615n                    2.99759      2.16667      3.58126
1.645n                    3.07224      2.17423      3.58243
1.665n                    3.11577      2.17989      3.58308
1.695n                    3.17087      2.18933       3.5839
1.705n                    3.18645      2.19274      3.58414
1.725n                    3.21337      2.19999      3.58459
1.755n                    3.24338      2.21194      3.58519
1.785n                    3.26203       2.2253      3.58572
1.815n                    3.27205      2.24018       3.5862
1.845n                    3.27705      2.25671      3.58665
1.875n                     3.2796      2.27502      3.58707
1.905n                    3.28147      2.29521      3.58747
1.935n                     3.2829       2.3173      3.58786
1.965n                      3.284      2.34129      3.58824
1.995n                    3.28486      2.36708      3.58861
2.035n                    3.28576      2.40408      3.58911
2.095n                    3.28677       2.4644      3.58986
2.165n                    3.28766      2.54091      3.59077
2.225n                    3.28829      2.61104      3.59157
2.335n                    3.28928      2.74405      3.59306
2.385n                    3.28971      2.80128      3.59373
2.415n                    3.28996      2.83285      3.59412
2.435n                    3.29012      2.85247      3.59438
2.465n                    3.29037      2.87953      3.59475
2.485n                    3.29054      2.89587      3.59499
2.515n                    3.29079      2.91768      3.59535
2.545n                    3.29105      2.93612      3.59568
2.575n                     3.2913      2.95117        3.596
2.605n                    3.29156      2.96291       3.5963
2.635n                    3.29183      2.97161      3.59659
2.665n                    3.29209      2.97765      3.59685
2.705n                    3.29245      2.98257      3.59718
2.745n                    3.29281      2.98513      3.59748
2.915n                    3.29434      2.98897      3.59846
3.215n                    3.29667      2.99117      3.59937
4.685n                    3.29987      2.99745      3.59999
5.735n                    3.29999      2.99941          3.6
20n                           3.3            3          3.6

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                         1.38246     851.142m       1.9927
575p                      1.38225     851.108m      1.99263
655p                      1.38372     851.221m      1.99557
705p                      1.38479      851.67m      1.99393
765p                      1.38507     852.146m      1.98433
815p                      1.38389     852.471m      1.96774
855p                      1.38182     852.664m      1.94519
885p                      1.37957     852.755m      1.91831
905p                      1.37772     852.787m      1.89123
925p                      1.37557     852.794m       1.8505
945p                      1.37311     852.773m      1.79482
955p                      1.37175     852.753m      1.76162
975p                      1.36876     852.689m      1.68581
995p                      1.36536     852.596m      1.59959
1.015n                    1.36152     852.473m      1.50541
1.035n                    1.35715     852.318m      1.40552
1.065n                    1.34941     852.028m      1.24985
1.095n                    1.33987     851.668m      1.09428
1.115n                    1.33224     851.389m     994.859m
1.135n                    1.32332     851.079m     901.719m
1.145n                    1.31829     850.912m     858.118m
1.165n                    1.30701     850.556m     777.632m
1.185n                      1.294      850.17m     706.435m
1.205n                    1.27926     849.754m     644.122m
1.225n                    1.26249     849.308m      589.73m
1.255n                    1.23036     848.584m     520.628m
1.275n                    1.20336     848.064m     481.356m
1.295n                    1.17158     847.514m     446.456m
1.315n                    1.13505     846.935m     415.184m
1.335n                    1.09419     846.325m     386.928m
1.355n                    1.04964     845.684m     361.193m
1.375n                    1.00218     845.013m     337.587m
1.425n                   876.319m     843.191m     285.966m
1.455n                   800.084m     841.994m         259m
1.485n                    726.66m     840.712m     234.413m
1.525n                   636.865m     838.858m     204.729m
1.555n                   577.198m     837.348m     184.459m
1.585n                   524.385m      835.72m     165.691m
1.615n                    477.98m      833.96m     148.287m
1.645n                   437.234m     832.049m      132.14m
1.685n                   390.283m     829.228m     112.467m
1.725n                   350.134m      826.03m     94.8438m
1.765n                   315.336m     822.368m     79.1284m
1.815n                   277.693m     816.966m     61.8807m
1.875n                    239.09m     808.899m     44.5582m
1.945n                   200.844m     796.547m     28.8573m
2.005n                   172.533m     782.745m      18.918m
2.065n                   147.533m     765.543m      11.815m
2.115n                   128.851m     748.159m     7.73589m
2.165n                   111.897m     726.334m     4.99593m
2.215n                   96.5138m      698.72m     3.16902m
2.255n                   85.2671m     672.134m     1.97092m
2.285n                   77.4256m     649.642m     1.40808m
2.325n                   67.7305m     616.669m     1.12972m
2.455n                   41.8594m      498.61m     650.948u
2.515n                   32.4877m     446.715m     504.486u
2.575n                   24.6376m     399.926m     390.719u
2.605n                   21.2613m     378.626m     343.865u
2.645n                   17.2964m     352.327m     289.958u
2.715n                   11.7202m     311.555m     215.121u
2.785n                    7.6721m     276.463m     159.704u
2.865n                   4.56708m     241.928m     113.638u
2.945n                   2.60763m     212.098m     80.9037u
3.005n                   1.60451m     192.221m     62.7162u
3.065n                   1.09157m     174.133m     48.6301u
3.135n                     848.3u     154.973m     36.1254u
3.205n                   688.611u     137.622m     26.8888u
3.355n                   444.697u     105.533m     14.2522u
3.505n                    287.19u     79.2248m     7.58167u
3.665n                   180.267u     56.6056m     3.86577u
3.845n                   106.964u     36.8687m     1.81246u
4.025n                   63.6113u     22.3855m     848.135n
4.215n                   36.8119u     12.0774m     400.521n
4.385n                   22.6263u     6.35604m     179.132n
4.585n                    12.774u     2.67633m     69.5673n
5.165n                   2.45336u     398.455u    -10.4413n
20n                      759.684p     66.5217n    -356.795p

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                             3.3            3          3.6
635p                      3.29974      2.99991      3.59983
795p                       3.3004      2.99991      3.60464
885p                      3.30105      2.99998      3.61327
915p                       3.3013      3.00001      3.60726
935p                      3.30147      3.00004      3.59434
955p                      3.30167      3.00006      3.57437
985p                      3.30201       3.0001      3.53441
1.015n                    3.30243      3.00013       3.4867
1.075n                    3.30372      3.00021      3.37957
1.225n                    3.30961      3.00038      3.09619
1.265n                    3.30403      3.00043      3.02258
1.295n                    3.29358      3.00046      2.96848
1.325n                    3.27742       3.0005      2.91534
1.355n                    3.25631      3.00053      2.86307
1.385n                    3.23134      3.00057      2.81151
1.425n                    3.19377      3.00062      2.74351
1.475n                    3.14238       3.0007      2.65881
1.555n                     3.0552      3.00084       2.5214
1.685n                    2.91287      3.00123      2.29071
1.785n                    2.80954      3.00178        2.118
1.835n                     2.7607      3.00219       2.0381
1.885n                    2.71373      3.00274      1.96426
1.935n                    2.66844      3.00344      1.89719
1.975n                    2.63323       3.0041      1.84867
2.045n                    2.57321      3.00534      1.77491
2.115n                    2.51442      3.00582      1.71509
2.185n                    2.45611      3.00253      1.66842
2.225n                    2.42284      2.99795       1.6472
2.255n                    2.39791      2.99294      1.63369
2.305n                    2.35648       2.9814      1.61535
2.365n                     2.3073      2.96238      1.59939
2.425n                    2.25926      2.93857       1.5887
2.505n                    2.19821      2.90153      1.57911
2.575n                    2.14866      2.86609      1.57503
2.635n                    2.10965       2.8346      1.57299
2.705n                    2.06861      2.79751      1.57122
2.765n                    2.03742      2.76602      1.57009
2.825n                    2.00996      2.73523      1.56922
2.885n                    1.98618      2.70542      1.56856
2.945n                    1.96594       2.6768      1.56805
3.015n                    1.94656      2.64505      1.56761
3.085n                    1.93138      2.61511      1.56728
3.155n                     1.9199      2.58693      1.56704
3.235n                    1.91056      2.55671      1.56685
3.315n                    1.90415      2.52833      1.56671
3.495n                    1.89706      2.46951      1.56653
3.745n                    1.89371      2.39427      1.56643
3.965n                    1.89234      2.33137       1.5664
4.135n                    1.89177      2.28625      1.56639
4.285n                    1.89147      2.25094      1.56638
4.425n                    1.89129      2.22295      1.56638
4.565n                    1.89117      2.20017      1.56638
4.715n                    1.89109      2.18143      1.56638
4.875n                    1.89104      2.16726      1.56638
5.045n                    1.89101      2.15755      1.56638
5.235n                    1.89098      2.15134      1.56638
5.455n                    1.89097      2.14806      1.56638
6.475n                    1.89096      2.14485      1.56638
20n                       1.89096      2.14442      1.56638

[End]
