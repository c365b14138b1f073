[IBIS Ver]      5.0
[File Name]     sg13g2_iopadinout30ma.ibs
[File Rev]      1.0
[Date]          2026-12-24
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
         Vinl and Vinh are read at p2c, loaded with 10 fF, with the driver
           disabled, in DC sweeps of the pad up and down over its whole range in
           50 mV steps and then in 1 mV steps, on the points of a full 1 mV
           sweep, over the switching region that those show and 10 mV either
           side of it. Vinl is the pad voltage below which p2c stays under 10%
           of vdd, and Vinh the one above which it stays over 90%. [Model Spec]
           gives them for each column.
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
dV/dt_r              829.474m/804.852p 510.681m/1.1708n 1.19562/608.7p
dV/dt_f              845.426m/951.799p 513.35m/1.37711n 1.22017/705.421p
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
1.785n                   116.427m    -3.04704m      1.00602
1.805n                   139.675m    -3.26355m      1.04921
1.865n                   216.514m    -3.98365m      1.17542
1.935n                   294.394m    -4.92235m      1.31218
1.985n                   350.087m    -5.61747m      1.40183
2.035n                   407.043m    -6.35927m      1.48259
2.085n                   465.052m    -7.20417m      1.55448
2.135n                   523.804m     -7.9465m       1.6176
2.205n                   606.438m    -8.03915m      1.69211
2.245n                   653.364m    -7.35415m       1.7281
2.285n                   699.727m    -6.01963m      1.75983
2.365n                   789.676m    -1.04122m      1.81226
2.455n                   884.124m     9.13391m      1.85698
2.525n                   951.192m     21.3475m      1.88371
2.585n                    1.00363     35.6097m      1.90225
2.645n                    1.05124     54.1736m      1.91753
2.695n                    1.08714     73.5043m      1.92821
2.745n                    1.11938     96.5333m      1.93732
2.805n                    1.15425      126.37m      1.94652
2.855n                    1.18014     149.502m      1.95299
2.905n                    1.20314     172.409m      1.95852
3.015n                     1.2451     224.697m      1.96809
3.075n                    1.26374     254.152m      1.97211
3.145n                    1.28232     289.119m      1.97597
3.235n                    1.30198     334.605m      1.97987
3.325n                    1.31775     380.072m      1.98286
3.445n                    1.33404      439.47m      1.98578
3.545n                     1.3444     486.867m      1.98754
3.625n                    1.35106     522.837m      1.98862
3.695n                    1.35591     552.612m      1.98937
3.765n                    1.36001     580.631m      1.98999
3.835n                    1.36347     606.789m      1.99049
3.925n                    1.36714     637.602m        1.991
4.025n                    1.37039     668.127m      1.99143
4.125n                    1.37295     694.882m      1.99175
4.225n                    1.37496     718.121m      1.99199
4.325n                    1.37655     738.163m      1.99217
4.435n                     1.3779     756.921m      1.99232
4.555n                    1.37903     773.976m      1.99243
4.675n                    1.37988     788.016m      1.99251
4.795n                    1.38052      799.54m      1.99257
4.925n                    1.38103      809.69m      1.99261
5.065n                    1.38143     818.424m      1.99264
5.215n                    1.38174     825.772m      1.99266
5.555n                    1.38214     836.834m      1.99269
5.985n                    1.38234     844.209m       1.9927
6.455n                    1.38242     848.039m       1.9927
7.115n                    1.38245     850.129m       1.9927
10n                       1.38246     851.134m       1.9927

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
855p                      1.88441      2.14455      1.59874
885p                      1.88418       2.1443      1.62144
905p                      1.88483      2.14413      1.64011
945p                      1.88877      2.14376      1.68755
965p                      1.89231      2.14357      1.71738
985p                        1.897      2.14337      1.75223
1.005n                     1.9029      2.14316      1.79288
1.025n                    1.91009      2.14294      1.83993
1.055n                    1.92337      2.14261      1.92297
1.075n                    1.93397      2.14238      1.98586
1.095n                    1.94606      2.14214      2.05414
1.125n                    1.96716      2.14176      2.16997
1.155n                    1.99218      2.14136      2.30192
1.175n                     2.0113      2.14108      2.39761
1.195n                     2.0326      2.14079      2.49848
1.235n                     2.0826      2.14019      2.71216
1.255n                    2.11165      2.13989      2.82292
1.275n                     2.1435      2.13961      2.93459
1.305n                    2.19648      2.13927      3.09919
1.325n                    2.23509      2.13914       3.2018
1.345n                    2.27613      2.13914      3.29343
1.355n                    2.29746      2.13919      3.33418
1.375n                    2.34158      2.13945        3.405
1.395n                     2.3877      2.13991      3.46175
1.405n                    2.41162      2.14023      3.48498
1.425n                    2.46128      2.14107      3.52147
1.435n                    2.48701       2.1416      3.53498
1.455n                    2.54009      2.14288      3.55375
1.475n                     2.5951       2.1445      3.56424
1.495n                    2.65169      2.14646      3.57026
1.555n                    2.82698      2.15466      3.57764
1.605n                     2.9706      2.16439       3.5808
1.635n                    3.04853      2.17159      3.58207
1.655n                    3.09467        2.177      3.58277
1.685n                    3.15389      2.18605      3.58364
1.705n                    3.18645      2.19274      3.58414
1.715n                    3.20061      2.19629      3.58437
1.745n                    3.23472      2.20781      3.58499
1.775n                    3.25694      2.22069      3.58555
1.795n                    3.26614      2.23009      3.58588
1.825n                    3.27417       2.2455      3.58635
1.865n                    3.27886      2.26872      3.58693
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
2.475n                    3.29046      2.88787      3.59487
2.505n                    3.29071      2.91078      3.59523
2.535n                    3.29096      2.93035      3.59557
2.555n                    3.29113      2.94151      3.59579
2.585n                    3.29139      2.95544       3.5961
2.605n                    3.29156      2.96291       3.5963
2.635n                    3.29183      2.97161      3.59659
2.665n                    3.29209      2.97765      3.59685
2.695n                    3.29236      2.98161       3.5971
2.735n                    3.29272      2.98465      3.59741
2.805n                    3.29335      2.98701      3.59788
3.035n                    3.29535      2.99013      3.59892
3.735n                    3.29889      2.99341      3.59987
4.925n                    3.29992      2.99814          3.6
6.315n                        3.3      2.99975          3.6
10n                           3.3            3          3.6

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
1.175n                    1.30072     850.367m     740.877m
1.195n                    1.28684     849.966m     674.224m
1.215n                    1.27122     849.535m     616.004m
1.235n                    1.25283     849.074m     565.168m
1.265n                    1.21744     848.328m     500.393m
1.285n                    1.18807     847.793m     463.409m
1.305n                    1.15389     847.228m     430.407m
1.325n                    1.11512     846.634m     400.712m
1.345n                    1.07232     846.009m     373.771m
1.365n                    1.02622     845.352m     349.145m
1.405n                   927.374m     843.945m     305.497m
1.475n                   750.671m     841.149m     242.368m
1.515n                   658.272m     839.338m     211.849m
1.545n                   596.318m     837.864m      191.04m
1.565n                   558.845m     836.819m     178.044m
1.585n                   524.385m      835.72m     165.691m
1.615n                    477.98m      833.96m     148.287m
1.645n                   437.234m     832.049m      132.14m
1.685n                   390.283m     829.228m     112.467m
1.715n                   359.619m     826.869m     99.0521m
1.755n                     323.6m     823.333m     82.8949m
1.795n                   292.067m     819.252m     68.4696m
1.835n                   264.122m     814.493m     55.6991m
1.885n                   233.225m     807.349m     42.0252m
1.935n                   205.933m     798.541m     30.8179m
2.015n                   168.152m      780.12m     17.5486m
2.095n                   136.106m     755.531m     9.18774m
2.125n                   125.328m      744.21m      7.0921m
2.155n                   115.158m     731.135m      5.4546m
2.205n                   99.4708m     704.738m     3.48959m
2.255n                   85.2671m     672.134m     1.97092m
2.305n                   72.4705m     633.541m      1.2423m
2.355n                    61.045m     590.208m     992.831u
2.445n                   43.5729m     507.643m     679.177u
2.495n                   35.4403m     463.507m     549.279u
2.545n                   28.3759m     422.626m     444.045u
2.595n                   22.3473m     385.572m     358.791u
2.655n                   16.3969m      346.11m     277.811u
2.725n                   11.0543m     306.221m     206.193u
2.795n                   7.20323m     271.848m     153.006u
2.865n                   4.56708m     241.928m     113.638u
2.955n                   2.41513m     208.649m     77.5055u
3.055n                   1.14571m     177.034m      50.703u
3.165n                   774.725u      147.33m     31.8436u
3.285n                   545.365u     119.715m     19.1753u
3.405n                   384.414u     96.1737m     11.5559u
3.535n                   263.107u     74.5746m     6.67421u
3.675n                   175.066u     55.3616m     3.70617u
3.815n                   116.634u     39.7781m     2.06295u
4.005n                   67.3855u     23.7528m     923.011n
4.215n                   36.8119u     12.0774m     400.521n
4.445n                   19.0569u     4.96372m     136.422n
4.725n                   8.56917u     1.37509m     31.7363n
5.715n                   513.829n     145.419u     31.9297n
10n                      39.2239p     146.947n    -14.3038n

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
975p                      3.30189      3.00008       3.5488
1.025n                    3.30259      3.00015      3.46968
1.085n                    3.30402      3.00022      3.36091
1.205n                    3.30958      3.00036      3.13357
1.235n                      3.309      3.00039      3.07764
1.265n                    3.30403      3.00043      3.02258
1.285n                    3.29771      3.00045      2.98641
1.305n                    3.28881      3.00047      2.95066
1.335n                    3.27088      3.00051      2.89782
1.385n                    3.23134      3.00057      2.81151
1.445n                    3.17367      3.00065      2.70965
1.555n                     3.0552      3.00084       2.5214
1.675n                    2.92357      3.00119      2.30852
1.775n                    2.81954      3.00171      2.13461
1.825n                    2.77032       3.0021      2.05363
1.865n                    2.73231       3.0025      1.99301
1.905n                    2.69543        3.003      1.93659
1.945n                    2.65956       3.0036      1.88462
1.995n                     2.6159      3.00445      1.82615
2.045n                    2.57321      3.00534      1.77491
2.095n                    2.53114      3.00593       1.7308
2.145n                    2.48941      3.00505      1.69354
2.205n                    2.43948      3.00052      1.65734
2.265n                    2.38961      2.99096      1.62962
2.315n                    2.34823      2.97861      1.61226
2.375n                    2.29919      2.95871      1.59729
2.415n                    2.26716      2.94282      1.59019
2.465n                    2.22823      2.92065      1.58353
2.575n                    2.14866      2.86609      1.57503
2.665n                    2.09146       2.8187      1.57217
2.745n                     2.0474      2.77646      1.57043
2.825n                    2.00996      2.73523      1.56922
2.915n                    1.97562      2.69095      1.56829
3.005n                    1.94906      2.64947      1.56766
3.105n                    1.92774      2.60688      1.56721
3.185n                    1.91597      2.57536      1.56696
3.275n                    1.90707      2.54231      1.56677
3.365n                    1.90115      2.51138      1.56664
3.475n                    1.89747      2.47578      1.56654
3.615n                    1.89511       2.4328      1.56647
3.785n                    1.89339       2.3826      1.56642
3.935n                    1.89248      2.33973       1.5664
4.065n                    1.89197       2.3043      1.56639
4.235n                    1.89155      2.26215      1.56638
4.395n                    1.89132      2.22851      1.56638
4.475n                    1.89124      2.21421      1.56638
4.555n                    1.89118      2.20162      1.56638
4.715n                    1.89109      2.18143      1.56638
4.875n                    1.89104      2.16726      1.56638
5.055n                      1.891      2.15712      1.56638
5.265n                    1.89098      2.15068      1.56638
5.525n                    1.89097      2.14752      1.56638
6.585n                    1.89096      2.14477      1.56638
10n                       1.89096      2.14442      1.56638

[End]
