[IBIS Ver]      5.0
[File Name]     sg13g2_iopadout4ma.ibs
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
         The ground clamp is extracted from the high state and the power clamp
           from the low state by the line method, and both are subtracted from
           both driven states.
         C_comp is the mean of the low and high states. In fF, for typ, min and
           max:
         low: 128.4, 136.6, 122.4.
         high: 152.9, 162.3, 146.7.
         Made by: inbisfit build sg13g2_IOPadOut4mA
[Disclaimer] This model is simulated from the open kit netlist with ngspice. It
         is provided as is and carries no warranty of any kind.

[Component]     sg13g2_IOPadOut4mA
[Manufacturer]  IHP (sg13g2_io, open source kit)
[Package]
| package parasitics are not modelled yet
| variable                    typ          min          max
R_pkg                           0            0            0
L_pkg                           0            0            0
C_pkg                           0            0            0
[Pin]  signal_name          model_name
pad    pad                  sg13g2_iopadout4ma
iovdd  iovdd                POWER
iovss  iovss                GND
vdd    vdd                  POWER
vss    vss                  GND

[Model]         sg13g2_iopadout4ma
Model_type      Output
| variable                    typ          min          max
C_comp                   140.683f      149.43f     134.556f

[Voltage Range]               3.3            3          3.6
[Temperature Range]            25          125          -40

[Pulldown]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -7.93706m    -5.80891m    -10.1143m
-1.175                  -4.14724m    -2.77156m     -5.6256m
-1.05                   -3.93107m    -2.60272m    -5.36554m
-950m                   -3.72548m    -2.44757m     -5.1119m
-825m                   -3.42244m    -2.22605m    -4.73099m
-725m                   -3.14059m    -2.02618m    -4.37691m
-650m                   -2.89943m    -1.86197m    -4.05553m
-575m                   -2.62388m    -1.68238m    -3.68306m
-475m                   -2.20077m    -1.41328m    -3.10218m
-325m                   -1.52974m    -970.222u    -2.17282m
-200m                   -947.019u    -595.239u    -1.35392m
0                       -24.8877p    -385.657p    -68.4795p
100m                      460.89u     284.332u     668.208u
200m                     898.916u     551.674u     1.30994m
300m                     1.30662m     798.185u      1.9096m
375m                     1.58738m     966.613u     2.32636m
450m                     1.84573m     1.12071m     2.71202m
525m                     2.08118m     1.26041m     3.06538m
600m                     2.29395m     1.38606m      3.3864m
700m                     2.54386m     1.53294m     3.76567m
775m                     2.70764m     1.62878m     4.01565m
875m                     2.89749m     1.73947m     4.30697m
975m                     3.05844m     1.83298m     4.55536m
1.075                    3.19451m     1.91182m     4.76645m
1.175                    3.30946m     1.97828m     4.94559m
1.3                      3.42849m     2.04702m      5.1319m
1.425                    3.52532m     2.10292m     5.28405m
1.55                     3.60452m     2.14869m     5.40881m
1.775                    3.71382m     2.21207m     5.58125m
2.05                     3.80743m     2.26682m     5.72872m
2.375                    3.88304m      2.3117m     5.84696m
2.775                    3.94599m     2.34992m      5.9439m
3.375                    4.00894m     2.39385m     6.03761m
7.2                      4.37542m     2.67194m     6.51136m

[Pullup]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     10.1463m     5.79598m     14.2899m
-1.175                   4.23828m     2.48185m     6.10494m
-1.075                   3.98548m     2.33935m     5.75267m
-975m                    3.71367m     2.18481m     5.37494m
-850m                    3.35639m     1.97396m     4.86392m
-775m                    3.12443m     1.84243m      4.5181m
-675m                    2.78173m     1.66036m     4.00062m
-575m                    2.39599m     1.45412m     3.43128m
-500m                    2.08503m     1.28027m     2.97828m
-425m                    1.76149m     1.09403m     2.51131m
-225m                     897.36u     565.212u     1.28203m
-125m                      488.5u     308.174u     698.582u
0                        924.067p     4.30159n      201.99p
125m                    -462.355u    -293.262u     -662.91u
225m                    -813.464u     -516.36u    -1.16806m
350m                    -1.22553m    -777.665u    -1.76457m
450m                    -1.53234m    -971.064u    -2.21259m
550m                    -1.81712m    -1.14901m     -2.6327m
650m                    -2.07867m    -1.31051m     -3.0233m
750m                    -2.31634m    -1.45516m    -3.38336m
850m                    -2.53016m    -1.58315m    -3.71249m
950m                    -2.72075m    -1.69519m    -4.01098m
1.075                   -2.92816m    -1.81457m    -4.34243m
1.175                   -3.07135m    -1.89524m    -4.57607m
1.3                     -3.22492m    -1.98002m    -4.83179m
1.425                   -3.35377m    -2.04965m    -5.05104m
1.55                    -3.46154m    -2.10681m    -5.23816m
1.7                     -3.56778m    -2.16216m    -5.42629m
1.85                    -3.65361m    -2.20617m    -5.58111m
2.1                     -3.76238m    -2.26111m    -5.78107m
2.375                   -3.84708m    -2.30337m    -5.93955m
2.675                   -3.91221m    -2.33568m    -6.06263m
3.05                    -3.96851m    -2.36363m    -6.16938m
3.475                   -4.01196m    -2.39299m     -6.2514m
4.075                   -4.07957m    -2.43723m    -6.32906m
4.175                   -4.09031m    -2.44435m    -6.36009m
7.2                     -4.41527m    -2.65977m    -6.83082m

[GND Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -8.72737m    -7.77557m    -10.0861m
-1.15                   -1.03185m    -1.12696m    -1.13209m
-1.025                  -660.869u    -801.731u    -703.449u
-950m                   -458.782u    -618.641u    -479.574u
-875m                   -283.495u    -447.821u    -316.016u
-800m                   -159.421u    -292.204u     -209.94u
-750m                   -108.729u    -201.377u    -142.997u
-700m                   -66.8594u    -126.158u     -84.915u
-625m                   -20.8157u    -52.7085u     -23.998u
-575m                   -2.75543u    -24.7531u     -404.39n
-475m                           0            0            0
0                               0            0            0
7.2                             0            0            0

[POWER Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     21.9493m     21.7368m      23.602m
-1.175                   2.73982m     3.55281m     2.70295m
-1.05                    1.77909m     2.63176m      1.6674m
-975m                    1.24424m     2.09843m     1.11411m
-900m                    771.824u     1.58571m     695.125u
-825m                    425.213u      1.1031m      459.17u
-775m                    292.629u     804.885u     345.239u
-700m                    170.504u     414.879u     210.079u
-625m                    90.4679u     167.733u     112.568u
-550m                    38.6871u     64.9936u     49.5384u
-450m                    4.90226u     15.2879u     10.2562u
0                               0            0            0
7.2                             0            0            0

[Ramp]
| variable                    typ          min          max
dV/dt_r              119.24m/152.48p 70.5729m/232.984p 186.58m/113.847p
dV/dt_f              119.493m/151.404p 70.743m/229.821p 180.83m/110.93p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                         1.0081n     16.8345n     2.55833n
451.5p                   103.207u     97.1977u     100.902u
502.5p                  -50.4093u    -25.4971u    -90.5543u
527.5p                  -469.503u    -264.403u    -332.864u
532.5p                  -376.712u    -318.096u     209.463u
537.5p                  -5.46036u    -346.786u     108.575u
557.5p                   86.2627u       68.09u     229.114u
667.5p                   173.762u     53.6208u     71.9782u
787.5p                   30.8722u     36.8922u    -2.21599m
847.5p                  -424.002u     32.4934u     -3.8795m
872.5p                  -683.878u     31.5563u    -5.37416m
902.5p                  -1.00027m     31.0733u    -9.41795m
922.5p                  -1.21075m     31.1223u    -10.9509m
932.5p                  -1.31718m     31.2551u    -11.0099m
942.5p                  -1.42565m     31.4589u    -10.4213m
957.5p                  -1.59524m     31.8268u    -7.99291m
967.5p                  -1.71525m     32.2008u    -5.10529m
977.5p                   -1.8434m     32.6416u    -985.685u
987.5p                  -1.98233m     33.1472u      4.5962m
992.5p                  -2.05673m     33.4955u     8.02575m
1.0025n                 -2.21788m      34.095u     16.3946m
1.0075n                 -2.30561m     34.3447u     21.4465m
1.0125n                 -2.39866m     34.7531u     27.1613m
1.0175n                 -2.49783m     35.0309u     33.6234m
1.0225n                 -2.60354m     35.4664u     41.0955m
1.0325n                 -2.83756m     36.2306u     61.0739m
1.0375n                 -2.96728m     36.5584u     69.9834m
1.0425n                 -3.10643m     37.0398u     77.8799m
1.0625n                 -3.78591m     38.7604u     111.127m
1.0825n                 -4.88363m     40.5276u     146.076m
1.1075n                 -6.87217m     42.4116u      190.54m
1.1175n                 -7.50849m     42.9417u     207.294m
1.1275n                 -7.96975m     43.1824u     222.893m
1.1375n                 -8.22621m     42.9736u     237.001m
1.1475n                 -8.24439m     42.0911u      249.41m
1.1575n                 -7.98645m     40.2369u     260.064m
1.1675n                 -7.41136m     37.0441u     269.031m
1.1725n                 -6.99135m     34.8783u      272.87m
1.1775n                 -6.47553m     32.1052u     276.464m
1.1875n                 -5.13285m     25.0253u     282.558m
1.1975n                 -3.33389m     15.4809u     287.521m
1.2125n                  340.603u    -3.83151u     293.224m
1.2225n                  3.53433m    -20.2049u      296.16m
1.2325n                  7.41367m    -39.2901u     298.538m
1.2425n                  12.0772m    -60.9572u     300.467m
1.2475n                  14.7446m    -72.7561u     301.323m
1.2575n                   20.945m    -97.9555u      302.74m
1.2625n                  24.8366m    -111.306u     303.321m
1.2675n                  29.8923m    -125.252u       303.9m
1.2725n                  34.3625m    -139.571u     304.374m
1.2975n                  54.0502m    -217.595u     306.299m
1.3225n                  74.2359m    -303.618u     307.495m
1.3675n                  112.707m    -472.026u     308.795m
1.3875n                  129.139m    -550.942u     309.154m
1.3975n                   136.81m    -591.281u     309.304m
1.4075n                  143.993m    -632.258u     309.437m
1.4175n                  150.619m    -673.941u     309.557m
1.4275n                  156.648m    -716.428u     309.664m
1.4375n                  162.066m     -759.85u     309.762m
1.4525n                  169.073m    -827.074u     309.879m
1.4625n                  173.046m    -873.626u     309.956m
1.4775n                  178.068m    -946.704u     310.071m
1.4875n                   180.86m    -998.022u     310.132m
1.5025n                  184.341m    -1.07987m     310.206m
1.5175n                  187.113m    -1.16903m     310.289m
1.5325n                  189.313m    -1.26731m     310.346m
1.5525n                  191.554m     -1.4166m     310.423m
1.5725n                    193.2m    -1.59278m     310.489m
1.6175n                  195.503m    -2.13394m     310.615m
1.6625n                  196.711m    -3.04039m     310.695m
1.7225n                   197.54m    -4.60829m     310.778m
1.7425n                  197.713m    -4.86256m     310.799m
1.7625n                  197.854m     -4.8633m     310.818m
1.7925n                  198.021m    -4.26101m     310.842m
1.8175n                  198.131m    -3.07532m     310.862m
1.8425n                  198.221m    -1.13325m     310.873m
1.8675n                  198.295m     1.70483m     310.888m
1.8875n                  198.346m     4.73211m     310.897m
1.9025n                  198.379m     7.52041m       310.9m
1.9175n                  198.409m     10.8598m     310.908m
1.9275n                  198.428m     13.5439m     310.911m
1.9475n                  198.462m     20.2745m     310.917m
1.9825n                  198.512m     30.8234m     310.924m
2.0125n                  198.547m     40.2671m     310.931m
2.0875n                  198.611m     65.1939m     310.944m
2.1175n                   198.63m     74.8002m     310.948m
2.1375n                  198.641m     80.7439m      310.95m
2.1525n                  198.648m     84.8805m      310.95m
2.1725n                  198.657m     89.9092m     310.952m
2.1875n                  198.663m      93.295m     310.954m
2.2075n                   198.67m     97.2912m     310.955m
2.2325n                  198.678m     101.491m     310.956m
2.2525n                  198.684m      104.27m     310.957m
2.2775n                   198.69m     107.113m     310.959m
2.3025n                  198.696m     109.363m     310.959m
2.3275n                    198.7m     111.129m     310.961m
2.3575n                  198.705m     112.745m     310.961m
2.3925n                   198.71m     114.106m     310.962m
2.4525n                  198.716m     115.564m     310.963m
2.5225n                  198.722m     116.458m     310.964m
2.6175n                  198.726m     117.024m     310.965m
2.7575n                   198.73m     117.352m     310.966m
3.2675n                  198.733m     117.592m     310.966m
5n                       198.733m     117.621m     310.966m

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                         3.10084      2.88209      3.29862
451.5p                    3.10095      2.88219      3.29872
512.5p                    3.10081      2.88203      3.29867
522.5p                    3.10098      2.88205      3.29905
532.5p                    3.10153       2.8822       3.3005
537.5p                    3.10209      2.88233      3.30023
547.5p                    3.10222      2.88279      3.29988
557.5p                    3.10197      2.88301       3.2998
622.5p                    3.10078      2.88255      3.29607
672.5p                    3.09966      2.88227      3.29474
697.5p                    3.09913      2.88216      3.29501
722.5p                    3.09869      2.88205      3.29729
737.5p                    3.09847      2.88199      3.29973
752.5p                    3.09829      2.88193      3.30292
772.5p                    3.09808      2.88186      3.30826
787.5p                    3.09796      2.88181      3.31306
802.5p                     3.0979      2.88176      3.31858
817.5p                    3.09798      2.88171       3.3249
832.5p                    3.09827      2.88167      3.33218
842.5p                     3.0986      2.88164      3.33768
852.5p                    3.09906      2.88161      3.34384
862.5p                    3.09964      2.88158      3.35076
872.5p                    3.10036      2.88155      3.35855
887.5p                    3.10169      2.88151      3.37157
897.5p                    3.10275      2.88148      3.38192
902.5p                    3.10333      2.88147      3.38784
912.5p                    3.10458      2.88144      3.40122
922.5p                    3.10598      2.88142      3.41648
932.5p                     3.1075      2.88139      3.43346
942.5p                    3.10916      2.88136      3.45209
952.5p                    3.11097      2.88133      3.47215
977.5p                    3.11612      2.88126      3.52467
982.5p                    3.11727      2.88125      3.53458
987.5p                    3.11847      2.88124       3.5438
992.5p                    3.11971      2.88122      3.55203
997.5p                      3.121      2.88121      3.55893
1.0025n                   3.12234      2.88119      3.56423
1.0075n                   3.12373      2.88118      3.56791
1.0175n                    3.1267      2.88115      3.57335
1.0225n                   3.12827      2.88113        3.575
1.0325n                   3.13164       2.8811      3.57655
1.0425n                   3.13533      2.88107       3.5773
1.0575n                   3.14157      2.88102      3.57783
1.0675n                   3.14625      2.88098      3.57813
1.0825n                   3.15407      2.88093      3.57864
1.0925n                   3.15978       2.8809      3.57905
1.1025n                   3.16606      2.88086      3.57956
1.1175n                   3.17676       2.8808      3.58056
1.1275n                   3.18471      2.88076      3.58145
1.1375n                    3.1933      2.88072       3.5825
1.1475n                    3.2025      2.88069      3.58374
1.1575n                   3.21224      2.88065      3.58512
1.1875n                   3.24284      2.88054      3.58958
1.1975n                   3.25264      2.88052      3.59097
1.2075n                   3.26161       2.8805      3.59223
1.2125n                   3.26564      2.88049      3.59282
1.2175n                   3.26927      2.88049      3.59336
1.2225n                   3.27245      2.88049      3.59387
1.2275n                   3.27512       2.8805      3.59434
1.2325n                   3.27727      2.88051      3.59478
1.2375n                   3.27894      2.88052      3.59518
1.2525n                    3.2826      2.88059      3.59623
1.2575n                   3.28336      2.88062      3.59651
1.2775n                   3.28472      2.88081      3.59746
1.3175n                   3.28554      2.88154       3.5986
1.3525n                   3.28609      2.88258      3.59913
1.3975n                    3.2876      2.88455      3.59949
1.4425n                   3.29037      2.88727      3.59969
1.4875n                   3.29363       2.8908       3.5998
1.5275n                   3.29597      2.89474      3.59986
1.5625n                   3.29738      2.89898       3.5999
1.5825n                   3.29796      2.90182      3.59991
1.5975n                   3.29831      2.90419      3.59992
1.6125n                   3.29859       2.9068      3.59993
1.6275n                   3.29883      2.90967      3.59994
1.6525n                   3.29914      2.91509      3.59995
1.6775n                   3.29936      2.92131      3.59996
1.7025n                   3.29952      2.92838      3.59997
1.7225n                   3.29961      2.93473      3.59997
1.7425n                   3.29969       2.9417      3.59998
1.7625n                   3.29975      2.94918      3.59998
1.8025n                   3.29983      2.96468      3.59999
1.8225n                   3.29986      2.97202      3.59999
1.8375n                   3.29988        2.977      3.59999
1.8525n                   3.29989       2.9813      3.59999
1.8675n                   3.29991      2.98474      3.59999
1.8825n                   3.29992      2.98722      3.59999
1.8925n                   3.29993      2.98839      3.59999
1.9075n                   3.29993      2.98968      3.59999
1.9175n                   3.29994      2.99035      3.59999
1.9275n                   3.29994      2.99073      3.59999
1.9675n                   3.29996      2.99145          3.6
2.0675n                   3.29998      2.99204          3.6
2.1225n                   3.29999      2.99272          3.6
2.1725n                   3.29999      2.99377          3.6
2.2925n                       3.3      2.99689          3.6
2.3675n                       3.3      2.99827          3.6
2.4525n                       3.3      2.99915          3.6
2.5525n                       3.3      2.99964          3.6
2.9075n                       3.3      2.99998          3.6
5n                            3.3            3          3.6

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        198.733m     117.621m     310.966m
507.5p                   198.773m     117.654m     311.009m
522.5p                   198.755m      117.67m     310.846m
532.5p                   198.719m     117.662m     310.141m
547.5p                   198.229m     117.571m     311.924m
562.5p                   198.958m      117.29m     313.236m
587.5p                   199.923m     117.686m     314.568m
602.5p                   200.231m     117.887m     314.736m
627.5p                   200.521m     118.114m     313.548m
652.5p                   200.672m     118.259m     310.572m
682.5p                   200.492m     118.353m     304.772m
707.5p                   200.013m     118.391m      298.04m
722.5p                    199.59m     118.406m     293.048m
737.5p                   199.064m     118.412m     287.192m
747.5p                   198.661m     118.413m     282.683m
762.5p                    197.98m     118.409m     275.038m
767.5p                   197.732m     118.405m     271.531m
772.5p                   197.476m     118.402m     267.222m
777.5p                   197.209m     118.396m     261.892m
782.5p                   196.933m     118.391m     255.567m
787.5p                   196.646m     118.383m     248.194m
792.5p                   196.351m     118.376m      239.97m
797.5p                   196.046m     118.367m      231.01m
807.5p                   195.407m     118.346m     211.733m
827.5p                   194.013m     118.292m     171.549m
842.5p                   192.861m     118.241m     142.215m
857.5p                    191.61m      118.18m     114.381m
867.5p                   190.718m     118.135m     97.0386m
877.5p                   189.775m     118.086m     81.0091m
887.5p                   188.776m     118.033m     66.5554m
897.5p                   187.716m     117.976m     53.8552m
907.5p                   186.591m     117.916m     42.9877m
912.5p                   186.001m     117.884m     38.2431m
922.5p                   184.762m     117.818m     30.0821m
932.5p                   183.437m     117.749m     23.5901m
942.5p                   182.015m     117.676m     18.5821m
952.5p                   180.486m       117.6m     14.8007m
967.5p                   177.958m     117.481m     10.4384m
977.5p                   176.088m     117.397m     6.70211m
982.5p                   175.089m     117.355m     5.48124m
1.0025n                  170.663m     117.176m     3.98774m
1.0175n                  166.639m     117.036m     3.23285m
1.0275n                  163.138m     116.939m      2.8278m
1.0325n                  161.089m     116.889m     2.63589m
1.0375n                  158.829m      116.84m     2.49383m
1.0475n                  153.693m     116.738m     2.21614m
1.0625n                  144.625m     116.581m     1.86956m
1.0725n                  137.857m     116.473m     1.68929m
1.0875n                  126.945m     116.308m     1.47366m
1.1525n                  76.4115m     115.538m     874.485u
1.1775n                  57.9326m     115.219m     742.177u
1.1925n                   47.745m     115.022m     669.219u
1.2025n                  41.4815m     114.888m     628.155u
1.2125n                  35.7139m     114.752m     590.261u
1.2225n                  30.4879m     114.613m     555.196u
1.2325n                  25.8312m     114.472m     522.669u
1.2425n                  21.7519m     114.329m     492.431u
1.2525n                  18.2398m     114.184m     464.265u
1.2675n                  13.9688m     113.961m     428.663u
1.2875n                  9.84293m     113.655m     382.448u
1.3225n                  4.24969m     113.092m     311.879u
1.3375n                  3.14798m     112.839m     289.593u
1.3675n                   2.1597m     112.307m     245.967u
1.4025n                   1.4566m     111.638m     201.764u
1.4975n                  614.076u     109.453m     123.428u
1.5575n                  400.741u     107.656m     90.3048u
1.6125n                  284.999u     105.561m     66.8607u
1.6625n                  214.462u     103.109m     51.5734u
1.7025n                  172.809u     100.614m     41.9168u
1.7425n                  140.208u     97.4983m     34.0755u
1.7625n                  126.531u     95.6451m      30.725u
1.7775n                  117.113u     94.0332m     29.0948u
1.7975n                  105.855u     91.4836m     26.2635u
1.8225n                  93.4904u     87.5996m     22.5262u
1.8475n                  82.4588u     82.9863m     20.3387u
1.8725n                  72.9546u     77.7419m     17.3925u
1.8975n                  64.4225u     71.9894m     15.7566u
1.9225n                  57.0655u     65.8619m     13.4277u
2.0175n                  35.8624u     41.2445m     8.55174u
2.0525n                  30.3161u     32.4653m     6.84689u
2.0725n                  27.5178u     27.7509m     6.17193u
2.0875n                  25.5409u     24.4214m     5.99369u
2.1075n                  23.1844u     20.3171m     5.41579u
2.1225n                  21.6077u     17.5229m     4.76023u
2.1425n                  19.6178u     14.2091m     4.29004u
2.1575n                  18.2054u     12.0429m     4.20467u
2.1725n                  16.9729u     10.1487m     3.66989u
2.1925n                  15.4117u     8.02598m     3.30677u
2.2125n                  13.9945u     6.31373m     2.97932u
2.2325n                  12.7081u     4.92681m     2.68405u
2.2675n                  10.7042u     2.93256m     2.41422u
2.2875n                  9.71969u     2.05032m     2.18335u
2.3275n                  8.01431u     1.28988m     1.78641u
2.4025n                  5.60456u     692.377u      1.1003u
2.5025n                  3.46455u     329.452u     647.776n
2.6475n                  1.71388u     128.625u     368.866n
5n                       1.04203n     19.9919n     1.98183n

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                             3.3            3          3.6
517.5p                    3.30008      3.00004      3.60014
532.5p                    3.30015      3.00009      3.59913
537.5p                    3.29988       3.0001      3.59897
547.5p                    3.29946      3.00009      3.59922
567.5p                    3.29956      2.99971      3.59952
697.5p                    3.30033      2.99997      3.60308
722.5p                    3.30049      2.99999      3.60437
737.5p                    3.30057            3      3.60563
747.5p                    3.30063      3.00001      3.60688
762.5p                    3.30072      3.00002      3.60961
767.5p                    3.30074      3.00002      3.60998
772.5p                    3.30077      3.00003      3.60977
777.5p                     3.3008      3.00003      3.60879
782.5p                    3.30083      3.00004      3.60684
787.5p                    3.30086      3.00004      3.60376
792.5p                    3.30088      3.00005      3.59945
797.5p                    3.30091      3.00005      3.59387
802.5p                    3.30094      3.00005      3.58703
807.5p                    3.30097      3.00006        3.579
812.5p                      3.301      3.00006       3.5699
817.5p                    3.30103      3.00007       3.5599
822.5p                    3.30106      3.00007      3.54914
832.5p                    3.30113      3.00008      3.52606
852.5p                    3.30127       3.0001      3.47846
862.5p                    3.30135      3.00011      3.45633
867.5p                    3.30139      3.00011      3.44608
872.5p                    3.30143      3.00011      3.43646
877.5p                    3.30148      3.00012      3.42749
882.5p                    3.30153      3.00012      3.41918
887.5p                    3.30158      3.00013      3.41151
897.5p                     3.3017      3.00013       3.3979
907.5p                    3.30183      3.00014      3.38626
912.5p                     3.3019      3.00015      3.38104
922.5p                    3.30206      3.00015      3.37155
942.5p                    3.30247      3.00017      3.35504
977.5p                    3.30363      3.00019      3.32913
987.5p                    3.30413       3.0002      3.32264
992.5p                    3.30444       3.0002       3.3199
1.0125n                   3.30573      3.00021      3.31118
1.0175n                   3.30588      3.00021       3.3084
1.0225n                    3.3059      3.00022      3.30654
1.0325n                   3.30545      3.00022      3.30529
1.0425n                   3.30412      3.00023      3.30433
1.0475n                   3.30305      3.00023      3.30393
1.0575n                   3.29995      3.00024      3.30322
1.0625n                    3.2979      3.00024       3.3029
1.0725n                    3.2927      3.00024      3.30237
1.0775n                   3.28957      3.00025      3.30215
1.0825n                   3.28608      3.00025      3.30193
1.0925n                   3.27813      3.00025      3.30156
1.1025n                     3.269      3.00026      3.30124
1.1125n                   3.25894      3.00026      3.30097
1.1225n                   3.24823      3.00027      3.30073
1.1525n                   3.21511      3.00028      3.30019
1.1625n                   3.20469      3.00029      3.30005
1.1725n                   3.19496      3.00029      3.29992
1.1825n                   3.18604       3.0003      3.29981
1.1925n                   3.17797       3.0003      3.29971
1.2025n                   3.17075      3.00031      3.29962
1.2175n                   3.16137      3.00031       3.2995
1.2275n                   3.15596      3.00032      3.29943
1.2375n                    3.1511      3.00032      3.29936
1.2575n                   3.14266      3.00034      3.29925
1.2725n                   3.13712      3.00035      3.29917
1.2875n                   3.13201      3.00036      3.29911
1.3275n                   3.11936      3.00039      3.29897
1.3475n                   3.11365       3.0004      3.29892
1.3775n                   3.10677      3.00044      3.29885
1.3875n                   3.10567      3.00045      3.29883
1.4025n                   3.10475      3.00047      3.29881
1.4525n                   3.10294      3.00054      3.29874
1.5225n                   3.10184       3.0007      3.29869
1.6575n                   3.10114      3.00143      3.29864
1.7025n                   3.10105      3.00195      3.29863
1.7575n                   3.10098      3.00288      3.29863
1.7775n                   3.10096      3.00301      3.29863
1.7975n                   3.10094      3.00276      3.29863
1.8125n                   3.10093       3.0022      3.29862
1.8275n                   3.10092      3.00122      3.29862
1.8425n                   3.10091      2.99974      3.29862
1.8525n                   3.10091      2.99844      3.29862
1.8625n                    3.1009      2.99686      3.29862
1.8775n                    3.1009      2.99397      3.29862
1.8925n                   3.10089      2.99043      3.29862
1.9025n                   3.10089      2.98773      3.29862
1.9125n                   3.10089      2.98475      3.29862
1.9275n                   3.10088      2.97982      3.29862
1.9475n                   3.10088      2.97251      3.29862
1.9675n                   3.10087      2.96458      3.29862
2.0175n                   3.10086      2.94413      3.29862
2.0325n                   3.10086      2.93839      3.29862
2.0475n                   3.10086      2.93302      3.29862
2.0625n                   3.10086      2.92809      3.29862
2.0775n                   3.10086      2.92364      3.29862
2.0925n                   3.10086      2.91966      3.29862
2.1125n                   3.10085      2.91505      3.29862
2.1325n                   3.10085      2.91113      3.29862
2.1575n                   3.10085      2.90703      3.29862
2.1825n                   3.10085       2.9036      3.29862
2.2075n                   3.10085      2.90065      3.29862
2.2425n                   3.10085      2.89702      3.29862
2.3375n                   3.10085      2.88788      3.29862
2.3625n                   3.10085      2.88596      3.29862
2.3825n                   3.10085      2.88509      3.29862
2.4375n                   3.10085      2.88388      3.29862
2.5125n                   3.10085      2.88299      3.29862
2.6025n                   3.10085       2.8825      3.29862
2.7275n                   3.10084      2.88223      3.29862
5n                        3.10084      2.88209      3.29862

[End]
