[IBIS Ver]      5.0
[File Name]     sg13g2_iopadout30ma.ibs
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
         low: 291.8, 304.0, 283.7.
         high: 481.7, 498.7, 473.4.
         Made by: inbisfit build sg13g2_IOPadOut30mA
[Disclaimer] This model is simulated from the open kit netlist with ngspice. It
         is provided as is and carries no warranty of any kind.

[Component]     sg13g2_IOPadOut30mA
[Manufacturer]  IHP (sg13g2_io, open source kit)
[Package]
| package parasitics are not modelled yet
| variable                    typ          min          max
R_pkg                           0            0            0
L_pkg                           0            0            0
C_pkg                           0            0            0
[Pin]  signal_name          model_name
pad    pad                  sg13g2_iopadout30ma
iovdd  iovdd                POWER
iovss  iovss                GND
vdd    vdd                  POWER
vss    vss                  GND

[Model]         sg13g2_iopadout30ma
Model_type      Output
| variable                    typ          min          max
C_comp                   386.746f     401.334f     378.553f

[Voltage Range]               3.3            3          3.6
[Temperature Range]            25          125          -40

[Pulldown]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -59.5279m    -43.5663m    -75.8574m
-1.175                  -31.1043m    -20.7865m     -42.192m
-1.05                    -29.483m    -19.5202m    -40.2415m
-950m                   -27.9411m    -18.3523m    -38.3393m
-825m                   -25.6683m    -16.6952m    -35.4824m
-725m                   -23.5544m    -15.1962m    -32.8268m
-650m                   -21.7457m    -13.9647m    -30.4165m
-575m                   -19.6791m    -12.6177m     -27.623m
-500m                   -17.3176m    -11.1322m    -24.3789m
-425m                   -14.8612m    -9.49655m    -20.9977m
-325m                    -11.473m    -7.27649m    -16.2961m
-200m                   -7.10264m    -4.46429m    -10.1544m
0                       -57.9578p    -2.76908n    -373.196p
100m                     3.45667m     2.13249m     5.01156m
200m                     6.74187m     4.13755m     9.82454m
300m                     9.79962m     5.98638m      14.322m
375m                     11.9054m     7.24959m     17.4477m
450m                      13.843m     8.40529m     20.3401m
525m                     15.6088m     9.45304m     22.9904m
600m                     17.2046m     10.3955m      25.398m
700m                     19.0789m     11.4971m     28.2426m
775m                     20.3073m     12.2159m     30.1174m
875m                     21.7312m      13.046m     32.3022m
975m                     22.9383m     13.7474m     34.1652m
1.075                    23.9589m     14.3386m     35.7484m
1.175                    24.8209m     14.8371m     37.0919m
1.3                      25.7137m     15.3526m     38.4893m
1.425                    26.4399m     15.7719m     39.6304m
1.55                     27.0339m     16.1152m     40.5661m
1.775                    27.8536m     16.5905m     41.8594m
2.05                     28.5557m     17.0011m     42.9654m
2.375                    29.1228m     17.3377m     43.8522m
2.775                    29.5949m     17.6244m     44.5793m
3.375                     30.067m     17.9538m     45.2821m
7.2                      32.8157m     20.0395m     48.8352m

[Pullup]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     76.0949m     43.4683m      107.17m
-1.175                   31.7873m      18.614m     45.7874m
-1.075                   29.8915m     17.5454m     43.1457m
-975m                    27.8533m     16.3864m      40.312m
-850m                    25.1729m      14.805m      36.484m
-775m                    23.4366m     13.8182m     33.8867m
-675m                    20.8642m     12.4526m     30.0047m
-575m                    17.9699m     10.9058m     25.7346m
-500m                    15.6377m       9.603m     22.3371m
-425m                    13.2112m     8.20537m     18.8348m
-225m                    6.73019m     4.23906m     9.61521m
-125m                    3.66374m     2.31127m     5.23936m
0                        924.924p     4.47272n     202.056p
125m                    -3.46767m    -2.19949m    -4.97183m
225m                    -6.10099m    -3.87273m    -8.76046m
350m                    -9.19147m    -5.83251m    -13.2343m
450m                    -11.4925m      -7.283m    -16.5945m
550m                    -13.6284m    -8.61758m    -19.7452m
650m                      -15.59m    -9.82886m    -22.6748m
750m                    -17.3726m    -10.9137m    -25.3752m
850m                    -18.9762m    -11.8736m    -27.8437m
950m                    -20.4057m     -12.714m    -30.0823m
1.075                   -21.9612m    -13.6093m    -32.5683m
1.175                   -23.0351m    -14.2143m    -34.3205m
1.3                     -24.1869m    -14.8501m    -36.2384m
1.425                   -25.1532m    -15.3724m    -37.8828m
1.55                    -25.9615m    -15.8011m    -39.2862m
1.7                     -26.7583m    -16.2162m    -40.6972m
1.85                    -27.4021m    -16.5463m    -41.8583m
2.1                     -28.2178m    -16.9584m    -43.3581m
2.375                   -28.8531m    -17.2753m    -44.5466m
2.675                   -29.3415m    -17.5176m    -45.4698m
3.05                    -29.7639m    -17.7272m    -46.2704m
3.475                   -30.0897m    -17.9387m    -46.8855m
4.075                   -30.5968m     -18.279m     -47.468m
4.175                   -30.6773m    -18.3324m    -47.7007m
7.2                     -33.1145m    -19.9476m    -51.2312m

[GND Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -59.0007m    -51.5649m    -69.3659m
-1.175                  -7.45711m    -7.78764m    -8.49264m
-1.075                  -5.39252m    -6.02433m    -6.06499m
-975m                   -3.50378m    -4.36582m    -3.87888m
-900m                   -2.25672m    -3.21049m    -2.59997m
-825m                    -1.3032m      -2.148m    -1.79969m
-725m                   -620.996u    -972.953u    -842.009u
-675m                   -356.703u    -559.251u    -457.709u
-625m                   -154.217u    -295.259u    -179.981u
-575m                   -20.3537u    -131.924u    -3.03271u
-500m                           0    -1.58637u            0
0                               0            0            0
7.2                             0            0            0

[POWER Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     156.776m     154.839m     169.372m
-1.175                   19.5234m     25.2651m     19.4675m
-1.05                    12.6608m     18.7019m     12.0421m
-975m                    8.84345m     14.9012m     8.07948m
-900m                    5.47954m     11.2469m     5.09573m
-825m                    3.03372m     7.80707m     3.42278m
-775m                     2.1179m     5.68144m     2.58634m
-700m                    1.26518m     2.90383m      1.5755m
-625m                    677.433u     1.16391m     844.258u
-550m                    290.089u     459.732u     371.538u
-450m                     36.765u     112.114u     76.9214u
0                               0            0            0
7.2                             0            0            0

[Ramp]
| variable                    typ          min          max
dV/dt_r              829.474m/803.506p 510.685m/1.16948n 1.19562/607.107p
dV/dt_f              845.426m/993.662p 513.35m/1.43957n 1.22017/729.156p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        1.05075n     66.2217n     5.27492n
685p                     198.566u     33.8683u     126.058u
1.095n                   -3.6082m     94.0678u    -11.8258m
1.175n                  -5.29381m     98.5905u    -3.75375m
1.215n                  -6.30069m     72.8308u     6.32822m
1.245n                  -7.06783m     26.4815u     17.3748m
1.285n                  -8.24476m    -76.3582u     38.2041m
1.325n                  -9.88448m    -223.741u     68.9894m
1.355n                  -10.6167m    -360.156u     102.234m
1.375n                  -10.6547m    -461.852u     131.787m
1.385n                  -10.5274m      -515.6u     149.558m
1.405n                  -9.96449m    -628.498u     192.572m
1.415n                  -9.52197m     -687.46u     218.149m
1.455n                  -6.58183m     -937.92u     334.745m
1.485n                   -3.0075m    -1.13931m     411.146m
1.555n                   10.9802m    -1.64811m     564.179m
1.615n                   31.3446m    -2.12863m     695.058m
1.645n                   45.5463m    -2.38821m     761.172m
1.675n                   63.3247m    -2.66463m     827.586m
1.705n                    85.671m     -2.9617m     893.981m
1.725n                    103.73m    -3.17318m     938.098m
1.755n                   136.481m    -3.51278m      1.00378
1.815n                   215.931m    -4.27062m      1.13196
1.835n                   240.387m    -4.54124m      1.17332
1.885n                   296.705m    -5.23851m      1.27269
1.925n                   341.495m    -5.82317m      1.34725
1.985n                   410.068m    -6.81492m      1.44949
2.045n                   479.984m    -7.71419m       1.5392
2.105n                   550.727m    -7.84985m      1.61622
2.165n                   621.537m    -6.78559m      1.68124
2.205n                   668.337m    -5.26471m       1.7185
2.245n                   714.483m    -2.99511m      1.75138
2.325n                     803.7m     4.17616m      1.80574
2.385n                   866.904m     12.3096m      1.83816
2.435n                   916.544m     21.2764m      1.86071
2.485n                   963.082m     32.6041m      1.87986
2.525n                    997.93m     43.6476m      1.89308
2.565n                    1.03059      56.717m       1.9047
2.605n                    1.06103     72.0606m      1.91492
2.645n                    1.08928     89.8435m      1.92391
2.695n                    1.12158     115.069m      1.93366
2.785n                    1.17179     159.309m      1.94776
2.885n                     1.2169     206.516m      1.95944
2.955n                    1.24274     240.647m      1.96571
3.025n                    1.26462     275.476m      1.97079
3.095n                    1.28307     310.766m       1.9749
3.175n                    1.30063     351.302m      1.97865
3.275n                    1.31825     401.589m      1.98223
3.385n                    1.33324     455.377m      1.98513
3.465n                    1.34188     492.848m      1.98671
3.545n                    1.34898     528.498m      1.98796
3.655n                    1.35674     573.999m      1.98927
3.765n                    1.36269     614.974m      1.99021
3.865n                    1.36689     648.125m      1.99084
3.975n                    1.37048     680.122m      1.99135
4.095n                    1.37346      709.97m      1.99175
4.225n                    1.37585     736.921m      1.99205
4.355n                    1.37761     758.999m      1.99226
4.495n                    1.37898     778.189m       1.9924
4.645n                    1.38002     794.431m      1.99251
4.815n                    1.38083     808.564m      1.99258
4.995n                    1.38139     819.735m      1.99263
5.195n                     1.3818     828.757m      1.99266
5.515n                    1.38215     838.127m      1.99269
5.905n                    1.38233     844.423m       1.9927
6.405n                    1.38242     848.263m       1.9927
7.095n                    1.38245     850.248m       1.9927
20n                       1.38246     851.142m       1.9927

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                         1.89096      2.14442      1.56638
525p                      1.89097      2.14432      1.56649
585p                      1.89251      2.14552      1.56755
695p                      1.88956       2.1453      1.56056
735p                      1.88775      2.14506      1.56164
785p                      1.88557      2.14468      1.57326
825p                      1.88423      2.14434      1.59238
855p                      1.88428      2.14406      1.61312
875p                      1.88521      2.14387      1.63033
915p                      1.88988      2.14347      1.67425
935p                      1.89383      2.14326      1.70187
955p                      1.89897      2.14304      1.73414
975p                      1.90535      2.14282      1.77183
995p                      1.91303      2.14258      1.81568
1.015n                    1.92206      2.14234      1.86613
1.035n                    1.93249       2.1421      1.92305
1.055n                    1.94439      2.14184      1.98547
1.075n                    1.95785      2.14157      2.05412
1.105n                    1.98119      2.14116      2.17135
1.125n                    1.99906      2.14087       2.2586
1.145n                    2.01898      2.14057      2.35231
1.165n                    2.04117      2.14026      2.45166
1.185n                    2.06584      2.13995      2.55576
1.225n                     2.1233      2.13939      2.77438
1.265n                    2.19195       2.1391      2.99857
1.285n                    2.23025      2.13914       3.1076
1.305n                    2.27087      2.13935      3.20949
1.325n                    2.31356      2.13977      3.29983
1.335n                     2.3357      2.14006      3.33987
1.345n                    2.35843      2.14043      3.37638
1.365n                     2.4058      2.14136      3.43893
1.375n                    2.43046      2.14193      3.46507
1.395n                    2.48165      2.14332      3.50734
1.405n                    2.50812      2.14414      3.52362
1.425n                     2.5626      2.14605      3.54726
1.445n                    2.61887      2.14832      3.56097
1.465n                    2.67657      2.15098      3.56863
1.515n                    2.82433      2.15945       3.5763
1.555n                    2.94096      2.16821      3.57948
1.585n                      3.022      2.17602       3.5811
1.615n                    3.09313      2.18495      3.58233
1.645n                    3.15249      2.19506      3.58329
1.665n                     3.1852       2.2025      3.58384
1.695n                    3.22384      2.21477      3.58454
1.725n                    3.25033      2.22846      3.58515
1.755n                    3.26612       2.2437      3.58569
1.785n                    3.27435      2.26063      3.58618
1.815n                     3.2783      2.27936      3.58663
1.865n                    3.28169      2.31478      3.58732
1.895n                    3.28309      2.33858      3.58771
1.925n                    3.28418      2.36418      3.58809
1.985n                    3.28571       2.4203      3.58884
2.045n                    3.28676      2.48208      3.58959
2.105n                    3.28755      2.54903      3.59036
2.155n                     3.2881      2.60819      3.59101
2.265n                    3.28913      2.74236      3.59249
2.305n                    3.28947      2.78878      3.59304
2.355n                    3.28989      2.84155      3.59371
2.385n                    3.29014      2.86968       3.5941
2.405n                    3.29031      2.88679      3.59436
2.435n                    3.29056      2.90981      3.59473
2.465n                    3.29081      2.92951      3.59509
2.495n                    3.29107      2.94584      3.59544
2.525n                    3.29133      2.95884      3.59577
2.555n                    3.29159      2.96869      3.59609
2.595n                    3.29194      2.97752      3.59648
2.635n                    3.29229      2.98259      3.59684
2.675n                    3.29265      2.98523      3.59717
2.845n                    3.29418      2.98907      3.59826
3.145n                    3.29656      2.99126      3.59928
4.595n                    3.29985      2.99746      3.59999
5.645n                    3.29999      2.99942          3.6
20n                           3.3            3          3.6

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                         1.38246     851.142m       1.9927
550p                      1.38196      851.15m      1.99243
665p                      1.38497     851.893m      1.99493
715p                       1.3853     852.292m      1.98871
765p                      1.38426     852.598m      1.97592
805p                       1.3823     852.767m      1.95896
825p                      1.38092     852.819m      1.94593
835p                      1.38013     852.836m      1.93613
855p                      1.37833     852.848m      1.90524
865p                      1.37732     852.843m      1.88368
875p                      1.37623     852.832m      1.85806
895p                      1.37383     852.786m      1.79561
915p                      1.37109      852.71m      1.72052
935p                      1.36799     852.603m      1.63544
965p                      1.36258     852.382m      1.49407
1.035n                    1.34525      851.59m      1.13665
1.065n                    1.33477     851.132m     989.919m
1.085n                    1.32611     850.787m     899.967m
1.095n                    1.32117     850.603m     857.989m
1.115n                    1.30988     850.213m     780.575m
1.135n                    1.29516     849.792m     711.982m
1.155n                    1.27564      849.34m     651.731m
1.175n                    1.25073     848.858m     598.929m
1.195n                    1.22022     848.347m     552.542m
1.215n                    1.18438     847.805m     511.562m
1.235n                    1.14387     847.233m     475.098m
1.255n                    1.09952      846.63m     442.395m
1.275n                    1.05217     845.997m     412.833m
1.325n                   926.178m     844.274m     349.589m
1.385n                   774.925m     841.925m     288.087m
1.415n                   704.918m     840.625m     261.563m
1.435n                   661.501m     839.706m     245.129m
1.465n                   601.841m     838.244m     222.111m
1.495n                   548.813m     836.671m     200.831m
1.525n                   502.003m     834.975m     181.098m
1.555n                   460.712m     833.139m     162.767m
1.595n                   412.906m     830.437m     140.321m
1.645n                   362.449m     826.568m     115.215m
1.695n                   319.885m     822.008m     93.1526m
1.745n                   283.286m     816.547m     73.9519m
1.825n                   233.884m     805.195m      48.828m
1.875n                   207.367m     795.803m      36.411m
1.915n                    188.08m     786.616m     28.1736m
1.975n                   161.874m     768.679m     18.4261m
2.025n                   142.208m     747.796m     12.4573m
2.055n                   131.258m     732.101m     9.70439m
2.075n                   124.288m     720.221m     8.17652m
2.105n                   114.309m     700.253m      6.2948m
2.135n                   104.875m      677.81m     4.83452m
2.165n                   95.9653m      653.18m     3.69661m
2.195n                     87.56m     626.818m     2.74419m
2.305n                   60.8115m     524.747m     1.05344m
2.365n                    48.759m     471.941m     818.236u
2.425n                   38.3827m     424.156m     635.307u
2.485n                   29.5928m     381.859m     492.594u
2.525n                   24.5667m     356.544m     416.025u
2.565n                   20.1712m      333.31m     350.783u
2.645n                   13.1306m     292.233m     249.405u
2.735n                   7.66161m     253.008m     169.916u
2.825n                   4.25916m     219.498m     115.929u
2.885n                   2.79794m      199.69m     89.8506u
2.955n                   1.59243m       178.7m     66.7437u
3.025n                   1.02936m     159.669m      49.631u
3.095n                   809.887u     142.334m     36.8865u
3.245n                   522.927u     110.027m     19.5848u
3.415n                   318.788u     80.0972m     9.55271u
3.585n                   194.443u     56.1846m     4.68249u
3.765n                   115.426u     36.6154m     2.20241u
3.945n                   68.6748u     22.2797m     1.03924u
4.145n                   38.6601u      11.615m     453.899n
4.315n                     23.76u     6.07775m     221.162n
4.515n                   13.4219u     2.53682m     97.7844n
5.095n                   2.57946u     384.454u     12.2446n
20n                      1.46633n     66.1976n     6.60002n

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                             3.3            3          3.6
585p                      3.29968      2.99979      3.59965
745p                      3.30044      2.99993      3.60416
825p                      3.30103      3.00001      3.61158
855p                      3.30128      3.00004      3.60501
875p                      3.30146      3.00007      3.59128
895p                      3.30166      3.00009      3.57051
915p                      3.30188      3.00012      3.54439
945p                      3.30229      3.00015      3.49845
1.005n                    3.30357      3.00023      3.39367
1.125n                    3.30804      3.00037      3.16998
1.165n                    3.30241      3.00041      3.09653
1.195n                    3.29176      3.00045      3.04256
1.215n                    3.28139      3.00047      3.00719
1.245n                    3.26155      3.00051      2.95508
1.275n                     3.2376      3.00054      2.90408
1.315n                    3.20112      3.00059      2.83759
1.385n                    3.12983       3.0007      2.72404
1.495n                    3.01077      3.00093      2.54554
1.605n                    2.89408      3.00131      2.35892
1.685n                     2.8144      3.00179      2.22082
1.755n                    2.74903      3.00244      2.10438
1.805n                    2.70471      3.00311      2.02649
1.845n                    2.67052      3.00374      1.96831
1.895n                    2.62907      3.00459      1.90142
1.935n                    2.59673      3.00499      1.85285
1.995n                    2.54911      3.00354      1.78847
2.065n                    2.49419      2.99679      1.72613
2.115n                    2.45497       2.9876      1.68972
2.175n                     2.4077      2.97126      1.65439
2.235n                    2.36022      2.94963       1.6274
2.295n                    2.31285      2.92391      1.60774
2.365n                    2.25847      2.89042      1.59242
2.465n                    2.18457      2.83915      1.57948
2.535n                     2.1369      2.80253      1.57509
2.605n                    2.09344      2.76632      1.57275
2.675n                    2.05465      2.73114      1.57105
2.735n                    2.02528      2.70215      1.56996
2.795n                    1.99952      2.67441      1.56912
2.865n                    1.97395      2.64376      1.56839
2.925n                    1.95573      2.61898      1.56792
2.995n                    1.93849      2.59175      1.56751
3.065n                    1.92518      2.56618      1.56721
3.135n                     1.9153      2.54209      1.56699
3.305n                    1.90131      2.48839      1.56667
3.505n                     1.8958      2.43049       1.5665
3.815n                    1.89278       2.3447      1.56641
3.995n                      1.892      2.29728      1.56639
4.135n                    1.89163      2.26352      1.56638
4.275n                    1.89139      2.23388      1.56638
4.405n                    1.89125      2.21072      1.56638
4.535n                    1.89115      2.19192      1.56638
4.675n                    1.89108      2.17636      1.56638
4.825n                    1.89104      2.16447      1.56638
4.985n                    1.89101      2.15621      1.56638
5.175n                    1.89098      2.15058      1.56638
5.385n                    1.89097      2.14778      1.56638
6.425n                    1.89096      2.14481      1.56638
20n                       1.89096      2.14442      1.56638

[End]
