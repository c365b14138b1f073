[IBIS Ver]      5.0
[File Name]     sg13g2_iopadout4ma.ibs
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
dV/dt_r              119.24m/152.876p 70.5729m/233.075p 186.58m/114.349p
dV/dt_f              119.493m/151.516p 70.743m/229.871p 180.83m/110.987p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                         1.0081n     16.8345n     2.55891n
453p                     76.9372u     79.3397u     65.0457u
505p                    -61.5032u    -30.9185u    -113.933u
525p                    -419.302u    -236.311u    -635.991u
535p                    -292.599u    -344.217u     444.798u
545p                     229.422u    -173.281u    -96.7177u
557p                      93.164u      79.767u     274.004u
675p                      171.15u     53.5802u     4.64174u
785p                     39.0401u     37.0951u    -2.15892m
845p                    -400.657u     33.0896u    -3.75353m
875p                    -713.704u     30.9207u    -5.56547m
905p                    -1.02909m     31.6564u    -9.63862m
925p                    -1.23984m     31.7483u    -10.9925m
935p                    -1.34762m     30.6817u    -10.9529m
945p                    -1.45599m     32.1172u    -10.1799m
955p                    -1.56985m     31.2051u    -8.62819m
965p                    -1.68751m     32.7563u    -6.03554m
975p                    -1.81441m     32.0091u    -2.31479m
985p                    -1.94987m     33.6565u     2.83844m
995p                    -2.10002m     33.0788u     9.61567m
1.005n                  -2.26542m     34.8049u     18.4639m
1.015n                  -2.45304m     34.3948u     29.7624m
1.025n                  -2.66475m     36.1811u     44.5297m
1.035n                  -2.90839m     35.9286u     65.8445m
1.045n                  -3.18736m     37.7516u      80.959m
1.055n                  -3.51243m     37.6342u     98.5016m
1.065n                  -3.89926m     39.4576u     114.495m
1.075n                  -4.39854m     39.4299u     132.504m
1.085n                  -5.08222m     41.1885u     149.637m
1.095n                  -5.91447m     41.1592u     167.974m
1.115n                   -7.3852m     42.4956u     202.555m
1.125n                  -7.88616m     43.5757u     218.221m
1.135n                  -8.18905m     42.7307u     233.068m
1.145n                  -8.26197m     42.7215u     245.773m
1.155n                  -8.06757m     40.4057u     257.155m
1.165n                  -7.56558m     38.1838u     266.457m
1.175n                  -6.71288m     33.0067u     274.482m
1.185n                  -5.46385m     27.0146u      280.84m
1.195n                  -3.77009m     17.4209u     286.226m
1.205n                   -1.5784m     6.33111u     290.429m
1.215n                   1.17052m    -8.61881u     293.971m
1.225n                   4.54619m    -25.2792u     296.721m
1.235n                    8.6314m    -45.6317u     299.041m
1.245n                    13.531m    -67.5524u     300.851m
1.255n                   19.4208m    -92.7501u     302.379m
1.265n                   27.2656m    -119.203u     303.588m
1.275n                   37.1062m    -148.433u     304.606m
1.285n                    44.247m    -178.562u     305.434m
1.295n                   52.3996m    -210.984u     306.122m
1.305n                   60.1131m    -243.981u     306.706m
1.325n                    76.529m     -314.03u     307.606m
1.365n                   110.781m    -463.921u     308.748m
1.385n                   127.343m    -542.623u     309.123m
1.395n                    135.11m    -583.096u     309.237m
1.405n                   142.418m    -623.698u     309.417m
1.415n                    149.16m    -665.466u     309.496m
1.425n                   155.348m    -707.557u     309.653m
1.435n                   160.883m    -750.994u     309.705m
1.445n                   165.865m    -795.065u     309.845m
1.455n                   170.208m    -840.797u     309.877m
1.465n                   174.073m    -887.617u     310.004m
1.485n                   180.297m    -987.238u     310.137m
1.495n                    182.75m    -1.04071m     310.141m
1.505n                   184.932m    -1.09672m      310.25m
1.525n                   188.348m    -1.21977m     310.345m
1.545n                   190.855m     -1.3612m     310.427m
1.565n                   192.694m    -1.52706m     310.497m
1.605n                   195.048m    -1.96399m      310.61m
1.645n                   196.359m    -2.63327m     310.695m
1.725n                   197.588m    -4.65989m      310.81m
1.755n                   197.789m    -4.89539m     310.786m
1.775n                   197.914m    -4.70035m     310.803m
1.805n                   198.099m     -3.7315m     310.878m
1.825n                   198.179m    -2.54382m      310.89m
1.845n                   198.247m    -845.164u     310.901m
1.855n                   198.244m     218.239u     310.856m
1.875n                   198.299m     2.82421m     310.866m
1.895n                   198.347m     6.15219m     310.874m
1.905n                   198.401m     8.13045m     310.926m
1.915n                   198.389m     10.3621m     310.882m
1.925n                    198.44m     12.9373m     310.933m
1.935n                   198.426m     16.1095m     310.889m
1.945n                   198.474m     19.6957m     310.938m
1.975n                   198.487m     28.6548m     310.901m
2.015n                   198.535m     41.2166m     310.911m
2.105n                   198.636m     71.0214m     310.966m
2.135n                   198.627m     80.1525m      310.93m
2.155n                   198.637m     85.6556m     310.932m
2.175n                   198.646m     90.5998m     310.934m
2.185n                   198.674m     92.8489m     310.972m
2.195n                   198.654m     94.9532m     310.936m
2.215n                   198.661m     98.7203m     310.937m
2.235n                   198.668m     101.934m     310.939m
2.245n                   198.693m     103.345m     310.974m
2.275n                   198.679m     106.908m     310.941m
2.305n                   198.707m     109.595m     310.976m
2.325n                   198.711m     111.001m     310.976m
2.345n                   198.714m     112.155m     310.977m
2.385n                   198.719m      113.87m     310.977m
2.435n                   198.705m     115.239m     310.948m
2.495n                   198.711m     116.186m      310.95m
2.555n                   198.715m     116.714m     310.951m
2.655n                    198.72m     117.152m     310.953m
2.775n                   198.723m     117.377m     310.955m
3.175n                   198.728m      117.58m     310.959m
4.175n                   198.731m     117.621m     310.963m
100n                     198.733m     117.621m     310.966m

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                         3.10084      2.88209      3.29862
453p                      3.10091      2.88216      3.29867
515p                      3.10083      2.88202      3.29872
525p                      3.10105      2.88208      3.29924
535p                      3.10168      2.88225      3.30076
545p                      3.10232       2.8827      3.29975
550p                      3.10199      2.88286      3.30015
557p                      3.10198      2.88303      3.29989
625p                      3.10072      2.88253      3.29594
665p                      3.09982      2.88231      3.29486
695p                      3.09918      2.88217      3.29491
715p                      3.09881      2.88208      3.29634
725p                      3.09865      2.88203      3.29759
745p                      3.09837      2.88195      3.30115
765p                      3.09815      2.88188      3.30601
775p                      3.09806      2.88185       3.3089
795p                      3.09792      2.88178      3.31559
805p                      3.09791      2.88175      3.31943
825p                      3.09811      2.88169      3.32823
835p                      3.09835      2.88166      3.33331
845p                      3.09872      2.88163      3.33895
855p                      3.09921       2.8816      3.34526
865p                      3.09984      2.88157      3.35238
875p                      3.10059      2.88154      3.36035
885p                      3.10148      2.88152      3.36901
895p                      3.10251      2.88149      3.37875
905p                      3.10367      2.88146      3.39057
915p                      3.10496      2.88144      3.40437
925p                      3.10639      2.88141      3.42001
935p                      3.10795      2.88138      3.43731
945p                      3.10966      2.88135      3.45627
955p                       3.1115      2.88133      3.47653
975p                      3.11563      2.88127      3.51872
985p                      3.11794      2.88124      3.53854
995p                      3.12043      2.88121      3.55505
1.005n                    3.12312      2.88118      3.56592
1.015n                    3.12603      2.88115      3.57144
1.025n                    3.12919      2.88112      3.57581
1.045n                    3.13644      2.88106      3.57736
1.055n                    3.14061      2.88102      3.57786
1.065n                     3.1452      2.88099      3.57797
1.085n                    3.15565      2.88092      3.57862
1.095n                     3.1615      2.88088      3.57921
1.105n                    3.16796      2.88085       3.5796
1.115n                    3.17512      2.88081      3.58042
1.125n                    3.18293      2.88077      3.58111
1.135n                    3.19137      2.88073      3.58224
1.145n                    3.20043      2.88069      3.58331
1.155n                    3.21006      2.88065      3.58476
1.185n                    3.24061      2.88055      3.58911
1.195n                    3.25052      2.88052      3.59061
1.205n                    3.25971       2.8805      3.59184
1.215n                     3.2677      2.88049      3.59308
1.225n                    3.27398       2.8805      3.59404
1.235n                    3.27824      2.88051      3.59499
1.255n                    3.28314      2.88061      3.59638
1.265n                    3.28402      2.88069      3.59687
1.285n                    3.28501      2.88092       3.5977
1.315n                    3.28548      2.88149      3.59857
1.365n                    3.28642      2.88308      3.59924
1.395n                    3.28748      2.88445       3.5995
1.415n                    3.28854      2.88554       3.5996
1.455n                    3.29129       2.8882      3.59974
1.485n                    3.29349      2.89062      3.59978
1.515n                    3.29533      2.89347      3.59985
1.545n                    3.29676      2.89682      3.59987
1.565n                    3.29748      2.89938      3.59989
1.585n                    3.29804      2.90227       3.5999
1.605n                    3.29847      2.90555      3.59992
1.625n                    3.29881      2.90927      3.59993
1.645n                    3.29907      2.91349      3.59994
1.665n                    3.29927      2.91822      3.59995
1.685n                    3.29942      2.92347      3.59995
1.705n                    3.29954      2.92929      3.59996
1.715n                    3.29958      2.93243      3.59998
1.725n                    3.29963      2.93573      3.59996
1.745n                     3.2997      2.94279      3.59997
1.815n                    3.29985      2.96951      3.59999
1.835n                    3.29987      2.97636          3.6
1.845n                    3.29989      2.97938      3.59998
1.855n                    3.29989      2.98205          3.6
1.865n                    3.29991      2.98433      3.59998
1.875n                    3.29991      2.98617          3.6
1.885n                    3.29992       2.9876      3.59998
1.895n                    3.29992      2.98867          3.6
1.915n                    3.29993      2.99024          3.6
1.925n                    3.29995      2.99068      3.59999
1.945n                    3.29996      2.99114      3.59999
1.975n                    3.29996      2.99152          3.6
2.075n                    3.29998      2.99211          3.6
2.125n                    3.29999      2.99277      3.59999
2.175n                    3.29999      2.99384          3.6
2.295n                    3.29999      2.99695          3.6
2.365n                        3.3      2.99824          3.6
2.425n                        3.3      2.99894          3.6
2.485n                        3.3      2.99936          3.6
2.665n                        3.3      2.99986          3.6
3.725n                        3.3            3          3.6
100n                          3.3            3          3.6

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        198.733m     117.621m     310.966m
515p                     198.786m      117.67m      310.99m
535p                      198.64m     117.659m     310.201m
545p                     198.156m     117.624m     311.488m
557p                      198.63m     117.297m     312.746m
565p                     199.089m     117.323m     313.397m
585p                     199.861m     117.655m      314.49m
605p                     200.276m     117.922m     314.711m
625p                       200.5m     118.104m     313.772m
655p                     200.668m     118.265m     310.199m
685p                      200.46m      118.36m     304.219m
705p                     200.078m     118.391m     298.836m
725p                     199.512m     118.408m     292.167m
745p                     198.769m     118.414m     283.879m
755p                     198.333m     118.412m     278.964m
765p                      197.86m     118.407m     273.328m
775p                     197.345m     118.399m     264.724m
785p                     196.793m     118.387m     251.971m
795p                     196.201m     118.372m     235.679m
805p                     195.572m     118.351m     216.737m
825p                     194.197m     118.299m      176.68m
845p                      192.66m      118.23m     137.635m
855p                     191.827m     118.192m     119.153m
865p                     190.946m     118.146m     101.483m
875p                     190.015m     118.099m     85.1501m
885p                     189.029m     118.045m     70.2112m
895p                     187.986m     117.991m     57.0857m
905p                     186.875m     117.929m     45.6792m
915p                     185.695m     117.868m        36.2m
925p                     184.433m     117.799m     28.3974m
935p                     183.085m     117.731m      22.313m
945p                     181.635m     117.656m     17.5788m
955p                     180.076m     117.581m     14.0797m
985p                     174.552m     117.331m     4.87647m
1.005n                   170.016m     117.151m      3.8959m
1.015n                   167.372m     117.059m     3.22203m
1.025n                   164.038m     116.961m     3.06644m
1.035n                   159.944m     116.864m     2.39499m
1.045n                   154.994m     116.761m     2.44659m
1.055n                   149.292m     116.659m     1.86133m
1.065n                   142.918m     116.552m     1.99155m
1.075n                   136.041m     116.445m     1.49519m
1.085n                   128.755m     116.334m     1.65302m
1.105n                   113.465m     116.107m     1.39534m
1.145n                   82.1504m     115.629m     1.03243m
1.165n                   66.9666m     115.378m     900.519u
1.175n                    59.693m     115.251m     661.451u
1.195n                   46.1285m     114.987m     579.159u
1.205n                   39.9836m     114.851m      697.92u
1.215n                   34.3531m     114.716m     509.706u
1.225n                   29.2664m     114.576m     618.588u
1.235n                   24.7577m     114.435m     450.353u
1.245n                     20.82m     114.291m     550.114u
1.255n                   17.4488m     114.146m     399.123u
1.265n                   14.6022m     113.996m     490.565u
1.275n                   12.2395m     113.846m     354.553u
1.295n                   8.63592m     113.536m     315.532u
1.325n                   3.89182m     113.047m     352.245u
1.335n                    3.2262m     112.879m     250.849u
1.375n                   1.95292m     112.165m     200.024u
1.415n                   1.25733m      111.38m     159.672u
1.505n                   591.772u     109.242m     140.013u
1.575n                   348.923u     107.034m     63.6816u
1.625n                   271.727u     104.989m     79.2809u
1.665n                    217.32u     102.948m     66.1749u
1.705n                   175.527u     100.411m     55.5148u
1.735n                   140.904u     98.0989m     22.7318u
1.765n                   129.016u     95.3487m     43.1034u
1.785n                   116.713u     93.0828m     39.7365u
1.795n                   103.305u     91.7727m     14.3705u
1.815n                   93.2798u     88.7777m     12.1287u
1.845n                   86.8544u     83.3966m     31.4419u
1.875n                   68.8262u     77.0955m     6.68996u
1.905n                   65.0174u     70.0854m     25.2781u
1.945n                   53.7423u     60.0278m     22.0633u
2.035n                   30.6403u     36.6914m    -1.41165u
2.055n                    27.665u     31.7674m    -1.99313u
2.075n                   24.9683u     27.0949m    -2.50817u
2.105n                   25.5517u     20.7316m     13.8606u
2.125n                   23.3342u     17.0159m     13.1944u
2.145n                   21.3206u     13.7719m     12.5838u
2.155n                   16.4782u     12.3326m    -4.02611u
2.175n                   14.8272u      9.8159m    -4.29561u
2.195n                   13.3304u     7.75648m    -4.52966u
2.225n                   14.9487u     5.39153m     10.5985u
2.265n                   12.5678u     3.04574m     9.82356u
2.295n                   7.70241u      1.8154m    -5.28144u
2.335n                   6.12117u      1.2016m    -5.43505u
2.405n                   7.03418u     676.714u     7.86327u
2.595n                   921.445n     177.063u    -5.40643u
3.875n                  -493.121n     441.915n     -2.3866u
100n                     1.00794n     16.8345n     2.55754n

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                             3.3            3          3.6
515p                      3.30007      3.00004      3.60012
525p                       3.3001      3.00006      3.59993
535p                      3.30008      3.00009      3.59901
545p                      3.29952      3.00012      3.59907
565p                      3.29954      2.99972      3.59954
705p                      3.30038      2.99998      3.60339
735p                      3.30056            3      3.60537
745p                      3.30062      3.00001      3.60649
765p                      3.30073      3.00002      3.60988
775p                      3.30079      3.00003      3.60934
785p                      3.30084      3.00004      3.60545
795p                       3.3009      3.00005      3.59685
805p                      3.30096      3.00006      3.58326
815p                      3.30102      3.00007      3.56518
825p                      3.30108      3.00007      3.54381
855p                      3.30129       3.0001      3.47319
865p                      3.30137      3.00011      3.45155
875p                      3.30146      3.00012      3.43226
885p                      3.30156      3.00012      3.41556
895p                      3.30167      3.00013      3.40132
905p                      3.30179      3.00014      3.38917
915p                      3.30194      3.00015      3.37869
925p                      3.30211      3.00015      3.36943
935p                       3.3023      3.00016      3.36104
965p                      3.30313      3.00018      3.33824
985p                      3.30399       3.0002      3.32422
995p                      3.30461       3.0002       3.3187
1.015n                    3.30582      3.00021      3.31006
1.025n                    3.30585      3.00022      3.30573
1.035n                     3.3052      3.00022      3.30509
1.045n                    3.30359      3.00023      3.30424
1.055n                    3.30082      3.00023       3.3032
1.065n                    3.29669      3.00024      3.30297
1.075n                    3.29114      3.00024      3.30205
1.085n                    3.28417      3.00025      3.30205
1.095n                     3.2759      3.00025      3.30127
1.105n                    3.26652      3.00026      3.30138
1.115n                    3.25629      3.00026      3.30071
1.145n                    3.22327      3.00028       3.3005
1.155n                    3.21247      3.00028      3.29998
1.165n                    3.20222      3.00029      3.30019
1.175n                    3.19268      3.00029      3.29973
1.185n                    3.18396       3.0003      3.29995
1.195n                     3.1761       3.0003      3.29953
1.205n                    3.16908      3.00031      3.29975
1.215n                    3.16283      3.00031      3.29937
1.225n                    3.15725      3.00032      3.29958
1.235n                    3.15226      3.00032      3.29924
1.245n                    3.14775      3.00033      3.29944
1.255n                    3.14362      3.00034      3.29913
1.275n                    3.13623      3.00035      3.29905
1.315n                    3.12323      3.00038      3.29891
1.345n                    3.11429       3.0004      3.29901
1.375n                    3.10724      3.00043      3.29878
1.385n                    3.10577      3.00044      3.29891
1.415n                    3.10414      3.00048      3.29872
1.475n                    3.10246      3.00059      3.29867
1.535n                    3.10171      3.00075      3.29864
1.655n                    3.10114      3.00141      3.29861
1.775n                    3.10096      3.00301       3.2986
1.795n                    3.10094      3.00281       3.2986
1.805n                    3.10094      3.00251      3.29865
1.825n                    3.10093      3.00138      3.29865
1.845n                    3.10092      2.99938      3.29865
1.855n                    3.10091      2.99799       3.2986
1.865n                    3.10091      2.99634      3.29864
1.875n                     3.1009       2.9944       3.2986
1.885n                     3.1009      2.99217      3.29864
1.895n                    3.10089      2.98965       3.2986
1.905n                    3.10089      2.98686      3.29864
1.915n                    3.10088      2.98381       3.2986
1.935n                    3.10088      2.97699       3.2986
1.955n                    3.10087      2.96941       3.2986
2.015n                    3.10086      2.94494       3.2986
2.035n                    3.10086       2.9373       3.2986
2.055n                    3.10086      2.93035       3.2986
2.075n                    3.10086      2.92422       3.2986
2.095n                    3.10085      2.91894       3.2986
2.105n                    3.10086      2.91659      3.29863
2.125n                    3.10085      2.91244      3.29863
2.145n                    3.10085       2.9089      3.29863
2.175n                    3.10085      2.90451       3.2986
2.195n                    3.10085      2.90202       3.2986
2.225n                    3.10085      2.89873      3.29863
2.325n                    3.10085      2.88899      3.29863
2.355n                    3.10085      2.88642       3.2986
2.375n                    3.10085      2.88533       3.2986
2.425n                    3.10085      2.88408      3.29863
2.505n                    3.10085      2.88305      3.29863
2.595n                    3.10084      2.88252      3.29861
2.725n                    3.10085      2.88223      3.29863
3.615n                    3.10084      2.88209      3.29861
100n                      3.10084      2.88209      3.29862

[End]
