[IBIS Ver]      5.0
[File Name]     sg13g2_iopadout30ma.ibs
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
dV/dt_r              829.474m/803.506p 510.681m/1.16946n 1.19562/607.107p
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
1.825n                   228.389m    -4.40513m      1.15274
1.895n                   307.821m    -5.38133m      1.29178
1.955n                   375.592m    -6.29975m      1.39989
2.005n                   433.244m    -7.15769m      1.48081
2.055n                   491.735m     -7.8055m      1.55291
2.105n                   550.727m    -7.84985m      1.61622
2.175n                   633.282m    -6.47078m      1.69099
2.215n                   679.946m    -4.77099m      1.72712
2.255n                   725.885m    -2.29998m      1.75897
2.335n                   814.483m     5.35274m       1.8116
2.425n                   906.855m     19.3064m      1.85649
2.495n                   971.997m     35.1888m      1.88333
2.555n                    1.02263     53.2458m      1.90193
2.615n                     1.0683     76.2755m      1.91728
2.665n                     1.1026     99.6181m        1.928
2.715n                     1.1336     125.456m      1.93714
2.765n                    1.16147     149.979m      1.94496
2.865n                    1.20869      196.92m      1.95738
2.925n                    1.23219     225.922m      1.96319
2.985n                    1.25257     255.501m      1.96802
3.105n                    1.28546      315.83m      1.97542
3.185n                    1.30259     356.362m      1.97906
3.275n                    1.31825     401.589m      1.98223
3.385n                    1.33324     455.377m      1.98513
3.475n                    1.34284     497.411m      1.98688
3.615n                    1.35416     557.956m      1.98884
3.685n                    1.35853     585.637m      1.98956
3.755n                    1.36222     611.444m      1.99014
3.845n                    1.36613     641.808m      1.99073
3.945n                     1.3696      671.85m      1.99123
4.045n                    1.37232     698.147m       1.9916
4.145n                    1.37447     720.961m      1.99188
4.255n                    1.37631     742.421m      1.99211
4.365n                    1.37772     760.518m      1.99227
4.485n                     1.3789     776.958m       1.9924
4.605n                    1.37978     790.484m      1.99249
4.725n                    1.38044     801.581m      1.99255
4.855n                    1.38098     811.346m       1.9926
4.995n                    1.38139     819.735m      1.99263
5.145n                    1.38171     826.779m      1.99266
5.485n                    1.38212     837.448m      1.99268
5.915n                    1.38234     844.536m       1.9927
6.395n                    1.38242     848.214m       1.9927
7.055n                    1.38245     850.186m       1.9927
10n                       1.38246     851.136m       1.9927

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
835p                       1.8841      2.14425      1.59865
865p                      1.88464      2.14397      1.62137
885p                        1.886      2.14377      1.64006
925p                      1.89171      2.14336      1.68753
945p                      1.89625      2.14315      1.71738
965p                        1.902      2.14293      1.75226
985p                      1.90903       2.1427      1.79295
1.005n                    1.91737      2.14247      1.84007
1.025n                    1.92709      2.14222      1.89383
1.045n                    1.93825      2.14197      1.95362
1.075n                    1.95785      2.14157      2.05412
1.105n                    1.98119      2.14116      2.17135
1.135n                    2.00875      2.14072      2.30469
1.155n                    2.02978      2.14041      2.40133
1.175n                    2.05318       2.1401      2.50317
1.215n                    2.10789      2.13952      2.71875
1.255n                    2.17376      2.13913      2.94274
1.285n                    2.23025      2.13914       3.1076
1.305n                    2.27087      2.13935      3.20949
1.325n                    2.31356      2.13977      3.29983
1.335n                     2.3357      2.14006      3.33987
1.355n                    2.38179      2.14086      3.40938
1.375n                    2.43046      2.14193      3.46507
1.385n                    2.45575      2.14259      3.48785
1.405n                    2.50812      2.14414      3.52362
1.415n                    2.53511      2.14505      3.53685
1.435n                    2.59053      2.14714      3.55515
1.455n                    2.64757       2.1496      3.56528
1.475n                    2.70584      2.15246      3.57106
1.535n                    2.88333       2.1636      3.57807
1.565n                    2.96887      2.17069      3.58007
1.595n                    3.04695      2.17887      3.58155
1.625n                    3.11427      2.18818      3.58267
1.655n                    3.16954      2.19871      3.58357
1.685n                    3.21235      2.21053      3.58432
1.715n                    3.24279      2.22373      3.58496
1.745n                    3.26189      2.23844      3.58551
1.775n                    3.27219      2.25479      3.58602
1.805n                    3.27734      2.27291      3.58648
1.835n                    3.27985      2.29289      3.58691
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
2.395n                    3.29023      2.87841      3.59423
2.425n                    3.29048      2.90249      3.59461
2.455n                    3.29073      2.92332      3.59498
2.475n                     3.2909      2.93533      3.59521
2.505n                    3.29115      2.95054      3.59555
2.535n                    3.29141      2.96246      3.59588
2.565n                    3.29167      2.97133      3.59619
2.595n                    3.29194      2.97752      3.59648
2.625n                     3.2922       2.9816      3.59675
2.665n                    3.29256      2.98474      3.59709
2.725n                     3.2931      2.98687      3.59754
2.965n                    3.29521      2.99022      3.59877
3.675n                    3.29887      2.99356      3.59985
4.845n                    3.29992      2.99818          3.6
6.255n                        3.3      2.99976          3.6
10n                           3.3            3          3.6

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
1.125n                    1.30307     850.006m     745.192m
1.145n                    1.28604     849.569m     680.863m
1.165n                    1.26388     849.103m     624.462m
1.185n                    1.23617     848.606m     574.998m
1.205n                    1.20293     848.079m     531.434m
1.225n                    1.16466     847.523m     492.816m
1.245n                    1.12212     846.935m     458.318m
1.265n                    1.07616     846.317m     427.256m
1.295n                    1.00267     845.332m     385.907m
1.335n                   900.486m     843.904m     338.408m
1.385n                   774.925m     841.925m     288.087m
1.425n                   682.858m     840.171m      253.23m
1.455n                   620.984m     838.743m      229.58m
1.475n                    583.44m     837.733m     214.835m
1.505n                    532.55m      836.12m      194.09m
1.535n                   487.665m     834.379m     174.838m
1.565n                    448.04m     832.492m     156.948m
1.605n                   402.067m     829.711m     135.046m
1.645n                   362.449m     826.568m     115.215m
1.695n                   319.885m     822.008m     93.1526m
1.745n                   283.286m     816.547m     73.9519m
1.795n                   251.287m     809.905m     57.4689m
1.855n                   217.629m     799.815m     41.0873m
1.905n                   192.756m     789.071m      30.097m
1.955n                   170.274m     775.392m     21.3447m
2.005n                   149.854m     756.902m     14.6271m
2.045n                    134.84m     737.612m     10.5582m
2.085n                     120.9m      713.85m     7.49733m
2.125n                   107.961m     685.552m     5.27998m
2.165n                   95.9653m      653.18m     3.69661m
2.205n                   84.8675m     617.743m     2.44176m
2.255n                   72.1994m     571.222m     1.35824m
2.345n                   52.5859m     489.046m     889.918u
2.395n                   43.3668m     447.364m     721.131u
2.445n                    35.281m     409.455m     583.717u
2.505n                   26.9989m     368.928m     453.105u
2.575n                   19.1668m     327.801m     336.113u
2.645n                   13.1306m     292.233m     249.405u
2.725n                   8.15616m     257.056m     177.337u
2.825n                   4.25916m     219.498m     115.929u
2.935n                   1.88318m     184.484m     72.6525u
3.055n                   919.815u     152.045m     43.6911u
3.175n                   639.971u     124.345m     26.2996u
3.305n                   439.148u     98.7171m     15.2062u
3.445n                   292.128u     75.4645m     8.43288u
3.595n                   188.877u     54.9487m     4.47782u
3.745n                   122.298u     38.5189m     2.39462u
3.935n                    70.679u     22.9506m     1.07509u
4.145n                   38.6601u      11.615m     453.899n
4.375n                   20.0155u     4.73531m     172.804n
4.655n                    9.0064u      1.2968m     56.1108n
5.665n                   514.194n     135.814u     7.43858n
10n                      1.75121n     136.161n     8.72517n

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
955p                      3.30245      3.00017       3.4819
1.015n                    3.30388      3.00024      3.37532
1.105n                    3.30803      3.00034      3.20719
1.135n                    3.30742      3.00038      3.15148
1.165n                    3.30241      3.00041      3.09653
1.185n                    3.29598      3.00044      3.06043
1.205n                    3.28689      3.00046      3.02482
1.235n                    3.26868      3.00049      2.97233
1.285n                    3.22889      3.00056      2.88731
1.345n                    3.17142      3.00064      2.78862
1.515n                    2.98913      3.00098       2.5123
1.605n                    2.89408      3.00131      2.35892
1.685n                     2.8144      3.00179      2.22082
1.745n                    2.75812      3.00233      2.12056
1.805n                    2.70471      3.00311      2.02649
1.855n                    2.66212      3.00391       1.9544
1.905n                    2.62093      3.00474      1.88886
1.955n                    2.58076      3.00485      1.83026
2.015n                    2.53338      3.00226      1.76927
2.065n                    2.49419      2.99679      1.72613
2.115n                    2.45497       2.9876      1.68972
2.165n                     2.4156      2.97438      1.65967
2.215n                    2.37606      2.95736      1.63553
2.275n                    2.32859      2.93286      1.61355
2.335n                    2.28159      2.90513      1.59811
2.445n                    2.19887      2.84958      1.58166
2.535n                     2.1369      2.80253      1.57509
2.625n                    2.08187      2.75614      1.57221
2.705n                    2.03951       2.7165      1.57047
2.785n                    2.00357      2.67894      1.56925
2.875n                    1.97069      2.63954      1.56831
2.965n                    1.94537       2.6032      1.56767
3.055n                    1.92686      2.56974      1.56725
3.185n                    1.90999      2.52567      1.56687
3.355n                    1.89907      2.47354      1.56661
3.525n                     1.8955      2.42486      1.56649
3.765n                    1.89309      2.35832      1.56642
3.925n                    1.89225      2.31533       1.5664
4.045n                    1.89185      2.28482      1.56639
4.205n                     1.8915      2.24812      1.56638
4.355n                     1.8913      2.21911      1.56638
4.505n                    1.89117      2.19588      1.56638
4.655n                    1.89109       2.1783      1.56638
4.815n                    1.89104      2.16513      1.56638
4.995n                      1.891      2.15582      1.56638
5.205n                    1.89098      2.14999      1.56638
5.455n                    1.89097      2.14728      1.56638
6.535n                    1.89096      2.14473      1.56638
10n                       1.89096      2.14442      1.56638

[End]
