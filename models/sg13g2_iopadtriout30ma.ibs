[IBIS Ver]      5.0
[File Name]     sg13g2_iopadtriout30ma.ibs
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
         C_comp is the mean of the low, high and disabled states. In fF, for
           typ, min and max:
         low: 291.8, 304.0, 283.7.
         high: 481.7, 498.7, 473.4.
         disabled: 226.0, 240.0, 215.5.
         Made by: inbisfit build sg13g2_IOPadTriOut30mA
[Disclaimer] This model is simulated from the open kit netlist with ngspice. It
         is provided as is and carries no warranty of any kind.

[Component]     sg13g2_IOPadTriOut30mA
[Manufacturer]  IHP (sg13g2_io, open source kit)
[Package]
| package parasitics are not modelled yet
| variable                    typ          min          max
R_pkg                           0            0            0
L_pkg                           0            0            0
C_pkg                           0            0            0
[Pin]  signal_name          model_name
pad    pad                  sg13g2_iopadtriout30ma
iovdd  iovdd                POWER
iovss  iovss                GND
vdd    vdd                  POWER
vss    vss                  GND

[Model]         sg13g2_iopadtriout30ma
Model_type      3-state
Enable          Active-High
| variable                    typ          min          max
C_comp                   333.157f     347.552f     324.203f

[Voltage Range]               3.3            3          3.6
[Temperature Range]            25          125          -40

[Pulldown]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -58.0676m     -42.519m    -73.9154m
-1.175                  -30.7323m    -20.5225m    -41.6879m
-1.05                   -29.1667m    -19.2961m    -39.8117m
-950m                   -27.6683m     -18.159m     -37.968m
-825m                   -25.4474m    -16.5386m    -35.1819m
-725m                   -23.3728m    -15.0673m    -32.5797m
-650m                   -21.5917m    -13.8553m    -30.2072m
-575m                   -19.5512m    -12.5268m    -27.4494m
-475m                   -16.4892m    -10.5426m    -23.2525m
-350m                   -12.3303m    -7.83247m     -17.491m
-200m                   -7.10264m    -4.46426m    -10.1544m
0                       -286.003f -5.93346e-21    -312.688f
100m                     3.45667m      2.1325m     5.01156m
200m                     6.74187m     4.13755m     9.82454m
275m                     9.06191m     5.54201m     13.2311m
350m                     11.2218m     6.84035m      16.431m
425m                     13.2161m      8.0321m     19.4027m
500m                     15.0393m     9.11568m     22.1341m
575m                     16.6913m     10.0928m     24.6222m
675m                     18.6365m     11.2376m     27.5694m
750m                     19.9139m     11.9859m      29.516m
850m                     21.3967m     12.8513m     31.7879m
925m                     22.3599m     13.4116m     33.2713m
1.025                    23.4701m     14.0556m     34.9892m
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
7.2                      35.5349m     20.5686m     55.7829m

[Pullup]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     78.5401m     43.8838m     114.118m
-1.175                   32.0163m     18.5698m     46.6727m
-1.05                    29.5188m      17.204m     43.0495m
-950m                    27.3776m     16.0189m     40.0025m
-850m                    25.1997m     14.7332m     36.7812m
-775m                    23.4426m     13.7494m      34.106m
-675m                    20.8524m      12.391m     30.1442m
-575m                    17.9493m     10.8535m     25.8172m
-450m                    14.0046m     8.64205m     20.0462m
-250m                    7.51651m     4.72895m     10.7404m
-125m                    3.66374m     2.31122m     5.23936m
0                     8.08815e-17  5.42101e-18     64.7514f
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
1.975                   -27.8445m    -16.7706m    -42.6679m
2.3                     -28.7012m    -17.1997m    -44.2609m
2.675                   -29.3415m    -17.5176m    -45.4698m
3.15                    -29.8522m    -17.7713m    -46.4375m
4.175                    -30.436m    -18.0685m    -47.5271m
7.2                     -31.5195m    -18.7066m    -49.2891m

[GND Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     -60.461m    -52.6122m     -71.308m
-1.175                  -7.82907m    -8.05161m    -8.99673m
-1.075                  -5.71981m    -6.25631m    -6.50965m
-975m                   -3.78736m    -4.56671m    -4.26464m
-900m                   -2.50844m    -3.38886m    -2.94251m
-825m                   -1.52408m    -2.30458m    -2.10027m
-725m                   -802.682u    -1.10187m     -1.0891m
-675m                   -519.736u    -674.994u    -679.321u
-625m                   -299.294u    -398.318u    -377.058u
-550m                   -96.4794u    -160.484u    -110.091u
-450m                   -7.57775u    -29.3941u    -5.14515u
0                       -57.6718p    -2.76908n    -372.884p
7.2                      924.923p     4.47272n     201.992p

[POWER Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     154.331m     154.423m     162.424m
-1.15                    17.9086m     23.9821m     17.1074m
-1.05                    12.5375m     18.7622m      11.442m
-975m                    8.76434m     14.9644m     7.61109m
-925m                    6.47296m     12.5067m     5.53065m
-900m                    5.43469m     11.3194m     4.73671m
-825m                    3.01463m     7.87811m     3.15343m
-775m                    2.11186m     5.75019m     2.36704m
-700m                    1.27343m     2.96753m     1.41839m
-625m                    694.593u     1.22112m     735.766u
-550m                    311.811u     509.464u     300.082u
-450m                      59.42u     151.086u     39.9873u
0                     7.56741e-24  4.25998e-22  1.76988e-24
7.2                             0            0            0

[Ramp]
| variable                    typ          min          max
dV/dt_r              829.474m/804.501p 510.681m/1.17074n 1.19562/608.747p
dV/dt_f              845.426m/951.43p 513.35m/1.37678n 1.22017/705.093p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        1.05015n     66.2217n     5.27492n
705p                     175.349u     15.3097u      138.96u
1.125n                  -3.42819m     85.9537u     -12.012m
1.205n                   -5.0498m     98.4907u    -3.47735m
1.245n                  -6.03764m     97.2476u     7.01121m
1.275n                  -6.79758m     81.7218u     18.5211m
1.315n                  -7.82292m     27.1597u     40.3538m
1.345n                  -8.82145m    -43.8115u     63.5112m
1.375n                  -10.0854m    -140.896u     95.3992m
1.405n                  -10.8809m    -261.348u     140.814m
1.425n                  -10.9575m    -353.654u     182.151m
1.435n                  -10.8475m    -403.222u     206.817m
1.475n                  -9.34832m     -620.16u     320.687m
1.505n                  -6.99765m    -800.369u     395.974m
1.585n                   5.67955m    -1.33927m     568.976m
1.625n                   16.5162m    -1.63564m     655.744m
1.655n                   27.2546m    -1.86981m     721.504m
1.685n                   40.7884m    -2.11521m     787.667m
1.715n                   57.8199m    -2.37449m     854.059m
1.745n                   79.3083m    -2.65036m      920.34m
1.765n                   96.7128m    -2.84553m     964.308m
1.785n                   117.024m    -3.05097m      1.00797
1.805n                    140.41m     -3.2677m      1.05121
1.855n                   205.332m    -3.86147m       1.1567
1.885n                   240.478m    -4.24958m      1.21764
1.935n                   295.233m    -4.92785m      1.31413
1.985n                   350.936m    -5.62327m      1.40314
2.035n                   407.897m    -6.36568m      1.48373
2.085n                   465.903m    -7.21149m      1.55548
2.135n                   524.643m    -7.95274m      1.61847
2.205n                   607.262m    -8.03881m      1.69282
2.245n                   654.188m    -7.34801m      1.72873
2.285n                   700.553m    -6.00626m      1.76039
2.365n                   790.466m    -1.00845m      1.81269
2.455n                   884.949m     9.19922m       1.8573
2.525n                   952.058m     21.4498m      1.88397
2.585n                     1.0045     35.7557m      1.90247
2.645n                      1.052     54.3789m      1.91772
2.695n                    1.08781     73.7732m      1.92837
2.735n                    1.11402     91.9839m      1.93576
2.795n                    1.14949     121.897m      1.94524
2.845n                    1.17571     145.316m      1.95189
2.905n                    1.20351     172.768m      1.95862
3.015n                    1.24538     225.071m      1.96816
3.075n                    1.26399     254.532m      1.97217
3.145n                    1.28254     289.503m      1.97602
3.235n                    1.30217     334.988m      1.97991
3.325n                    1.31791     380.447m      1.98289
3.445n                    1.33416     439.825m       1.9858
3.545n                     1.3445     487.199m      1.98756
3.625n                    1.35114     523.149m      1.98863
3.695n                    1.35598     552.905m      1.98938
3.765n                    1.36007     580.906m         1.99
3.835n                    1.36352     607.046m       1.9905
3.935n                    1.36754     641.068m      1.99106
4.025n                    1.37042     668.358m      1.99144
4.125n                    1.37297     695.103m      1.99176
4.225n                    1.37498      718.33m        1.992
4.325n                    1.37656     738.355m      1.99217
4.435n                    1.37792     757.097m      1.99232
4.555n                    1.37904     774.137m      1.99243
4.675n                    1.37989     788.166m      1.99251
4.795n                    1.38053     799.681m      1.99257
4.925n                    1.38104     809.817m      1.99261
5.065n                    1.38144     818.527m      1.99264
5.215n                    1.38174      825.84m      1.99266
5.555n                    1.38214      836.92m      1.99269
5.975n                    1.38234     844.164m       1.9927
6.455n                    1.38242     848.049m       1.9927
7.105n                    1.38245     850.115m       1.9927
10n                       1.38246     851.135m       1.9927

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                         1.89096      2.14442      1.56638
585p                      1.89211      2.14525      1.56784
715p                      1.89017      2.14535      1.56059
755p                      1.88847       2.1452      1.56177
805p                      1.88626      2.14491      1.57349
855p                      1.88439      2.14455      1.59901
885p                      1.88417       2.1443      1.62182
905p                      1.88484      2.14412      1.64057
945p                      1.88883      2.14375      1.68821
965p                       1.8924      2.14356      1.71817
985p                      1.89712      2.14336      1.75318
1.005n                    1.90307      2.14315        1.794
1.025n                    1.91029      2.14294      1.84126
1.055n                    1.92363       2.1426      1.92465
1.075n                    1.93429      2.14237      1.98779
1.095n                    1.94642      2.14213      2.05631
1.125n                    1.96761      2.14175      2.17257
1.155n                    1.99272      2.14135        2.305
1.175n                    2.01192      2.14107      2.40102
1.195n                     2.0333      2.14078      2.50222
1.235n                    2.08348      2.14018      2.71649
1.255n                    2.11263      2.13988      2.82751
1.275n                     2.1446       2.1396      2.93935
1.305n                    2.19776      2.13926      3.10398
1.325n                    2.23649      2.13913       3.2063
1.345n                    2.27765      2.13913      3.29741
1.355n                    2.29904      2.13919      3.33785
1.375n                    2.34327      2.13945      3.40805
1.395n                    2.38951      2.13992      3.46423
1.405n                    2.41348      2.14024       3.4872
1.425n                    2.46327      2.14109       3.5232
1.435n                    2.48906      2.14163       3.5365
1.455n                    2.54227      2.14292      3.55485
1.475n                     2.5974      2.14455      3.56502
1.495n                    2.65409      2.14653      3.57081
1.555n                    2.82961      2.15477      3.57789
1.605n                    2.97318      2.16454      3.58095
1.635n                    3.05087      2.17177      3.58219
1.655n                    3.09679      2.17719      3.58286
1.685n                    3.15566      2.18628      3.58371
1.705n                    3.18799      2.19299       3.5842
1.715n                    3.20204      2.19655      3.58443
1.745n                    3.23582       2.2081      3.58504
1.775n                    3.25774      2.22102      3.58558
1.795n                    3.26675      2.23045      3.58592
1.825n                    3.27457      2.24591      3.58638
1.865n                    3.27909      2.26918      3.58695
1.905n                    3.28163      2.29574      3.58749
1.935n                    3.28302       2.3179      3.58787
1.965n                    3.28409      2.34194      3.58825
1.995n                    3.28494      2.36779      3.58862
2.035n                    3.28582      2.40486      3.58912
2.095n                    3.28681      2.46528      3.58987
2.165n                    3.28768       2.5419      3.59078
2.225n                     3.2883       2.6121      3.59157
2.335n                    3.28929      2.74517      3.59307
2.385n                    3.28971      2.80233      3.59373
2.415n                    3.28996      2.83384      3.59413
2.435n                    3.29013      2.85341      3.59438
2.475n                    3.29046       2.8887      3.59488
2.505n                    3.29071      2.91151      3.59524
2.535n                    3.29097      2.93099      3.59558
2.555n                    3.29114      2.94209       3.5958
2.585n                     3.2914      2.95593      3.59611
2.605n                    3.29157      2.96334      3.59631
2.635n                    3.29183      2.97194      3.59659
2.665n                     3.2921      2.97791      3.59686
2.695n                    3.29236       2.9818      3.59711
2.735n                    3.29272      2.98478      3.59741
2.805n                    3.29336      2.98708      3.59788
3.035n                    3.29536      2.99014      3.59892
3.745n                    3.29891      2.99346      3.59987
4.935n                    3.29992      2.99817          3.6
6.325n                        3.3      2.99975          3.6
10n                           3.3            3          3.6

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                         1.38246     851.142m       1.9927
575p                      1.38225     851.107m      1.99263
655p                      1.38373     851.223m      1.99558
705p                       1.3848     851.675m      1.99391
765p                      1.38507      852.15m      1.98424
815p                      1.38387     852.475m      1.96758
855p                       1.3818     852.667m      1.94491
885p                      1.37954     852.758m      1.91788
905p                      1.37768     852.789m      1.89063
925p                      1.37552     852.795m      1.84959
945p                      1.37304     852.774m      1.79356
955p                      1.37168     852.753m      1.76017
975p                      1.36868     852.689m      1.68401
995p                      1.36527     852.595m      1.59749
1.015n                    1.36141      852.47m      1.50305
1.035n                    1.35703     852.315m      1.40296
1.065n                    1.34927     852.023m      1.24712
1.095n                     1.3397     851.662m      1.09157
1.115n                    1.33203     851.382m     992.276m
1.135n                    1.32307     851.071m     899.358m
1.145n                    1.31803     850.904m     855.895m
1.165n                     1.3067     850.547m     775.699m
1.175n                    1.30039     850.357m     739.075m
1.195n                    1.28646     849.955m     672.631m
1.215n                    1.27079     849.523m     614.622m
1.235n                    1.25233     849.062m     564.004m
1.265n                    1.21677     848.313m     499.505m
1.285n                    1.18728     847.778m     462.661m
1.305n                    1.15296     847.212m     429.763m
1.325n                    1.11407     846.616m     400.143m
1.345n                    1.07115      845.99m      373.26m
1.365n                    1.02495     845.333m     348.679m
1.405n                   925.978m     843.924m     305.097m
1.475n                   749.339m     841.124m     242.038m
1.515n                   657.111m     839.311m     211.544m
1.545n                   595.295m     837.834m     190.753m
1.565n                   557.911m     836.788m     177.769m
1.585n                   523.539m     835.687m      165.43m
1.615n                   477.255m     833.925m     148.053m
1.645n                   436.611m     832.011m     131.942m
1.685n                   389.766m     829.185m     112.302m
1.715n                   359.164m     826.822m      98.874m
1.755n                   323.208m     823.279m     82.6209m
1.795n                   291.724m      819.19m     68.1733m
1.835n                   263.815m     814.422m     55.4542m
1.885n                   232.952m     807.262m     41.8729m
1.935n                   205.685m     798.434m     30.7237m
2.015n                   167.931m     779.973m     17.4967m
2.095n                   135.905m     755.337m     9.15656m
2.125n                   125.137m     743.992m     7.06651m
2.155n                   114.979m     730.886m     5.43376m
2.205n                   99.3187m     704.428m     3.47465m
2.255n                   85.1441m     671.759m     1.95925m
2.305n                   72.3609m     633.106m     1.23579m
2.345n                    63.085m     598.685m     1.03129m
2.445n                    43.368m     507.143m     676.592u
2.495n                   35.2604m     463.027m     547.279u
2.545n                    28.244m     422.183m     442.677u
2.595n                   22.2576m      385.17m     357.837u
2.655n                   16.3399m     345.757m     276.965u
2.715n                   11.6821m     311.245m     214.407u
2.785n                   7.64699m     276.195m     159.136u
2.855n                   4.86427m     245.728m     118.066u
2.945n                   2.59717m     211.891m     80.5725u
3.045n                   1.20421m     179.796m     52.7197u
3.155n                    795.73u     149.676m     33.0607u
3.275n                   560.023u     121.702m      19.902u
3.405n                   383.686u     96.0534m     11.5127u
3.535n                   262.665u     74.4865m     6.64811u
3.675n                   174.727u     55.2291m     3.69152u
3.815n                   116.386u      39.637m     2.05453u
4.005n                   67.2319u     23.6882m     920.362n
4.215n                   36.7218u      12.052m     398.328n
4.445n                   19.0114u     4.95227m     136.416n
4.725n                   8.54898u       1.371m     32.0077n
5.715n                    512.49n     145.238u     31.3771n
10n                     -148.393p     146.589n    -14.3386n

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                             3.3            3          3.6
635p                      3.29974      2.99991      3.59984
795p                       3.3004      2.99991      3.60465
885p                      3.30106      2.99998       3.6133
915p                       3.3013      3.00001       3.6072
935p                      3.30148      3.00004      3.59418
955p                      3.30167      3.00006       3.5741
975p                      3.30189      3.00008      3.54843
1.025n                     3.3026      3.00015      3.46912
1.085n                    3.30403      3.00022      3.36024
1.205n                     3.3096      3.00036      3.13276
1.235n                      3.309       3.0004      3.07681
1.265n                    3.30398      3.00043      3.02173
1.285n                    3.29761      3.00045      2.98554
1.305n                    3.28866      3.00047      2.94978
1.335n                    3.27066      3.00051      2.89692
1.385n                    3.23101      3.00057      2.81056
1.445n                    3.17325      3.00065      2.70864
1.555n                    3.05468      3.00084      2.52024
1.675n                    2.92302      3.00119      2.30724
1.775n                    2.81897      3.00171      2.13338
1.825n                    2.76975       3.0021      2.05248
1.865n                    2.73174      3.00251      1.99194
1.905n                    2.69487      3.00301      1.93559
1.945n                    2.65899      3.00361       1.8837
2.005n                    2.60672      3.00464      1.81453
2.065n                    2.55574      3.00567      1.75575
2.125n                    2.50548      3.00565      1.70708
2.195n                    2.44717      3.00156      1.66232
2.245n                    2.40558       2.9947      1.63761
2.285n                    2.37237       2.9864      1.62179
2.325n                    2.33934      2.97553       1.6091
2.375n                    2.29853      2.95854      1.59709
2.415n                    2.26651      2.94262      1.59003
2.465n                    2.22759      2.92042      1.58341
2.575n                    2.14808      2.86581      1.57497
2.665n                    2.09095       2.8184      1.57213
2.745n                    2.04696      2.77615      1.57041
2.825n                    2.00958      2.73492      1.56921
2.915n                    1.97531      2.69065      1.56828
3.005n                    1.94882      2.64918      1.56766
3.105n                    1.92757      2.60661       1.5672
3.185n                    1.91584       2.5751      1.56696
3.275n                    1.90698      2.54205      1.56677
3.365n                    1.90108      2.51113      1.56664
3.475n                    1.89744      2.47554      1.56654
3.615n                    1.89509      2.43256      1.56647
3.785n                    1.89338      2.38236      1.56642
3.935n                    1.89247      2.33948       1.5664
4.065n                    1.89196      2.30406      1.56639
4.235n                    1.89155      2.26193      1.56638
4.395n                    1.89132      2.22833      1.56638
4.475n                    1.89124      2.21405      1.56638
4.555n                    1.89118      2.20148      1.56638
4.715n                    1.89109      2.18132      1.56638
4.875n                    1.89104      2.16718      1.56638
5.055n                      1.891      2.15707      1.56638
5.265n                    1.89098      2.15066      1.56638
5.525n                    1.89097       2.1475      1.56638
6.595n                    1.89096      2.14476      1.56638
10n                       1.89096      2.14442      1.56638

[End]
