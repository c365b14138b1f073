[IBIS Ver]      5.0
[File Name]     sg13g2_iopadinout16ma.ibs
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
         low: 221.4, 231.2, 214.6.
         high: 326.5, 338.7, 319.9.
         disabled: 186.2, 196.9, 178.4.
         Made by: inbisfit build sg13g2_IOPadInOut16mA
[Disclaimer] This model is simulated from the open kit netlist with ngspice. It
         is provided as is and carries no warranty of any kind.

[Component]     sg13g2_IOPadInOut16mA
[Manufacturer]  IHP (sg13g2_io, open source kit)
[Package]
| package parasitics are not modelled yet
| variable                    typ          min          max
R_pkg                           0            0            0
L_pkg                           0            0            0
C_pkg                           0            0            0
[Pin]  signal_name          model_name
pad    pad                  sg13g2_iopadinout16ma
iovdd  iovdd                POWER
iovss  iovss                GND
vdd    vdd                  POWER
vss    vss                  GND

[Model]         sg13g2_iopadinout16ma
Model_type      I/O
Enable          Active-High
Vinl = 588.044m
Vinh = 589.69m
| variable                    typ          min          max
C_comp                     244.7f     255.623f     237.654f

[Voltage Range]               3.3            3          3.6
[Temperature Range]            25          125          -40

[Model Spec]
| variable                    typ          min          max
Vinl                     588.044m     560.006m       612.8m
Vinh                      589.69m     561.345m     614.789m

[Pulldown]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -30.9694m    -22.6768m    -39.4215m
-1.175                  -16.3906m    -10.9453m    -22.2336m
-1.05                   -15.5556m    -10.2912m    -21.2329m
-950m                   -14.7564m    -9.68477m    -20.2496m
-825m                    -13.572m    -8.82061m    -18.7637m
-725m                   -12.4655m    -8.03589m    -17.3759m
-650m                   -11.5156m    -7.38951m    -16.1105m
-600m                   -10.8047m    -6.92586m    -15.1489m
-550m                   -10.0364m    -6.42762m    -14.1061m
-450m                   -8.36158m    -5.34174m    -11.8048m
-325m                    -6.1189m    -3.88015m    -8.69126m
-200m                   -3.78808m    -2.38088m    -5.41569m
0                       -152.632f -8.42259e-20    -166.767f
100m                     1.84356m     1.13733m     2.67283m
200m                     3.59566m     2.20669m     5.23976m
275m                     4.82859m     2.95279m     7.05063m
350m                      5.9801m     3.64505m     8.75656m
425m                     7.04356m     4.28058m      10.341m
500m                     8.01587m     4.85852m     11.7976m
575m                     8.89704m     5.37975m     13.1247m
675m                     9.93483m     5.99054m     14.6969m
750m                     10.6164m      6.3899m     15.7355m
850m                     11.4078m     6.85176m     16.9479m
925m                     11.9218m     7.15081m     17.7396m
1.025                    12.5144m      7.4946m     18.6565m
1.125                    13.0176m     7.78584m     19.4388m
1.225                    13.4403m     8.03004m     20.0988m
1.35                     13.8784m     8.28301m     20.7858m
1.475                    14.2356m     8.48925m     21.3476m
1.675                     14.679m     8.74586m     22.0468m
1.875                     15.008m     8.93727m     22.5658m
2.1                      15.2843m     9.09944m     23.0006m
2.375                    15.5322m     9.24677m     23.3878m
2.65                     15.7155m     9.35764m      23.671m
2.975                    15.8794m     9.45891m       23.92m
4.1                      16.3219m     9.75656m     24.5381m
4.375                    16.5018m     9.86299m     24.7633m
4.625                     16.712m     9.96094m     25.0654m
7.2                      18.9517m     10.9698m     29.7505m

[Pullup]
| voltage                  I(typ)       I(min)       I(max)
-3.6                      41.888m     23.4047m     60.8589m
-1.175                   17.0754m     9.90389m     24.8921m
-1.05                     15.748m     9.17544m     22.9674m
-950m                    14.6185m     8.54345m     21.3347m
-850m                    13.4398m     7.86442m       19.62m
-750m                    12.1802m     7.15609m     17.6834m
-650m                    10.7493m     6.41425m     15.5184m
-550m                    9.16636m     5.56558m     13.1675m
-425m                    7.03414m     4.35779m     10.0615m
-225m                    3.58942m     2.26137m     5.12962m
-125m                      1.954m     1.23265m     2.79433m
0                         823.79f  7.61652e-18      89.922f
125m                    -1.84942m    -1.17306m    -2.65164m
225m                    -3.25386m    -2.06546m    -4.67225m
325m                    -4.58227m    -2.90825m    -6.59367m
425m                    -5.83057m    -3.69647m    -8.41254m
525m                    -6.99226m    -4.42415m    -10.1215m
625m                    -8.06202m    -5.08685m    -11.7139m
700m                    -8.80201m    -5.53979m    -12.8288m
800m                    -9.70482m    -6.08482m    -14.2071m
900m                    -10.5132m    -6.56441m    -15.4621m
1                       -11.2308m    -6.98231m     -16.596m
1.1                     -11.8631m    -7.34362m    -17.6136m
1.2                     -12.4169m    -7.65419m    -18.5214m
1.3                     -12.8997m    -7.92007m    -19.3272m
1.425                   -13.4151m    -8.19861m    -20.2042m
1.675                   -14.2065m    -8.61521m    -21.5897m
1.975                   -14.8504m    -8.94395m    -22.7562m
2.3                     -15.3069m    -9.17296m    -23.6058m
2.675                   -15.6486m    -9.34259m    -24.2501m
3.15                    -15.9212m    -9.47801m    -24.7664m
4.175                   -16.2325m    -9.63652m    -25.3478m
7.2                     -16.8104m    -9.97683m    -26.2875m

[GND Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -32.7623m    -28.5998m    -38.5334m
-1.175                  -4.24466m    -4.38749m    -4.85244m
-1.075                  -3.10158m     -3.4118m    -3.50793m
-975m                   -2.05375m    -2.49308m    -2.29387m
-900m                   -1.35975m    -1.85228m     -1.5781m
-825m                   -824.418u    -1.26205m    -1.12205m
-725m                   -430.623u    -606.353u    -580.891u
-675m                   -277.916u    -372.681u    -362.308u
-625m                   -159.769u    -220.199u    -201.098u
-550m                   -51.4652u    -88.4313u    -58.7153u
-450m                    -4.0417u    -16.0504u    -2.74411u
0                       -49.8982p    -1.49475n    -219.751p
7.2                      1.38559n     6.51606n      302.92p

[POWER Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     82.9533m     83.0301m     87.2533m
-1.15                    9.62919m     12.8974m     9.18392m
-1.05                     6.7423m     10.0909m     6.14017m
-975m                    4.71403m     8.04909m     4.08172m
-925m                    3.48202m     6.73366m     2.96314m
-900m                    2.92358m     6.08944m     2.53578m
-825m                    1.62036m     4.23943m     1.68353m
-775m                    1.13252m     3.09549m     1.26266m
-700m                    680.258u     1.59944m     756.484u
-625m                    370.537u     658.836u     392.409u
-550m                    166.305u     273.946u     160.044u
-450m                    31.6911u      80.788u     21.3267u
0                     9.67414e-24  2.43811e-22   2.6431e-24
7.2                             0            0            0

[Ramp]
| variable                    typ          min          max
dV/dt_r              465.852m/447.456p 278.643m/651.966p 714.662m/350.152p
dV/dt_f              469.015m/490.869p 279.43m/674.339p 703.448m/384.79p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        1.29159n     47.2503n     4.67253n
705p                     221.949u     26.8469u     108.689u
915p                    -628.336u     64.7334u    -5.59222m
1.045n                  -2.67231m     74.2825u    -14.2507m
1.075n                  -3.21755m     76.6306u     -12.352m
1.105n                   -3.8359m      80.881u    -6.79337m
1.135n                  -4.56702m     84.3836u     3.56301m
1.155n                  -5.13969m     87.3289u     14.1173m
1.175n                  -5.78622m     90.2274u     28.6258m
1.195n                  -6.49975m     92.6729u     48.4108m
1.215n                  -7.27136m     93.7832u     75.4685m
1.225n                  -7.68813m     93.8255u     92.5613m
1.235n                  -8.14703m     91.8244u     112.492m
1.245n                  -8.68604m     89.3241u     135.362m
1.275n                  -10.6898m     67.0818u       209.1m
1.325n                  -12.0276m    -29.3385u     318.928m
1.365n                  -10.1493m    -166.472u     408.135m
1.405n                  -4.94656m     -350.29u     499.379m
1.435n                   1.82688m    -513.664u     568.079m
1.465n                    11.878m    -693.924u     635.642m
1.495n                   26.1913m    -889.269u     701.031m
1.515n                   38.7232m    -1.02624m       742.8m
1.535n                   54.1674m     -1.1683m     782.794m
1.555n                   72.9806m     -1.3153m     820.871m
1.585n                   107.517m    -1.54516m     873.604m
1.615n                   140.389m    -1.78864m      920.63m
1.635n                   161.887m    -1.95972m     948.834m
1.665n                   194.914m    -2.23324m     986.556m
1.695n                   228.673m    -2.53387m       1.0191
1.725n                   263.319m    -2.86916m      1.04696
1.755n                   298.482m    -3.24864m      1.07045
1.775n                   322.122m    -3.52926m      1.08372
1.815n                   369.336m    -4.15944m      1.10638
1.845n                    404.24m    -4.68762m      1.12062
1.885n                   449.318m    -5.46605m      1.13588
1.925n                    491.95m    -6.38284m      1.14775
1.965n                   531.409m     -7.3965m      1.15705
1.995n                   558.603m    -7.98312m      1.16268
2.025n                   583.603m    -8.23587m      1.16738
2.055n                   606.355m    -8.06266m       1.1713
2.085n                   626.891m    -7.39301m      1.17458
2.115n                   645.284m    -6.15403m      1.17731
2.145n                    661.66m    -4.26116m      1.17959
2.175n                   676.163m    -1.61663m      1.18149
2.215n                   692.869m     3.27806m      1.18354
2.245n                   703.637m     8.14634m      1.18479
2.295n                   718.688m     18.9767m      1.18643
2.335n                   728.506m     30.5055m      1.18743
2.375n                    736.68m     45.0411m      1.18821
2.425n                   744.985m     67.4403m      1.18896
2.515n                   755.824m     106.648m      1.18986
2.605n                   762.931m     148.678m      1.19038
2.775n                   770.344m     231.555m      1.19084
2.865n                   772.432m     273.413m      1.19095
2.915n                   773.262m     295.059m      1.19099
2.955n                     773.8m     311.325m      1.19102
2.995n                   774.249m     326.559m      1.19103
3.035n                   774.625m     340.707m      1.19105
3.085n                   775.009m     356.832m      1.19106
3.145n                   775.361m     373.918m      1.19108
3.195n                   775.583m     386.353m      1.19108
3.255n                   775.787m     399.273m      1.19109
3.315n                   775.939m     410.227m      1.19109
3.375n                   776.051m     419.448m       1.1911
3.435n                    776.12m     427.171m       1.1911
3.505n                   776.173m     434.577m       1.1911
3.575n                   776.218m     440.547m       1.1911
3.645n                   776.253m     445.344m       1.1911
3.725n                   776.282m     449.673m       1.1911
3.805n                   776.303m     453.028m       1.1911
4.005n                   776.333m     458.458m       1.1911
4.255n                   776.394m     461.768m       1.1911
4.535n                   776.416m     463.346m       1.1911
4.925n                   776.419m     464.108m       1.1911
7n                       776.419m     464.405m       1.1911

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                         2.51831      2.53428      2.42759
505p                      2.51829      2.53424      2.42762
585p                      2.51959      2.53513      2.42949
695p                      2.51779      2.53512      2.42053
735p                      2.51607      2.53496      2.42016
765p                       2.5147      2.53479      2.42543
795p                      2.51341      2.53459      2.43671
825p                      2.51226      2.53437      2.45421
855p                      2.51149      2.53415      2.47809
875p                      2.51152      2.53399      2.49782
895p                      2.51225      2.53383      2.52094
925p                      2.51506      2.53358      2.56328
945p                      2.51825      2.53341      2.59784
955p                      2.52027      2.53333      2.61741
975p                      2.52519      2.53316      2.66173
985p                       2.5281      2.53307      2.68658
1.005n                    2.53485       2.5329       2.7408
1.015n                    2.53869      2.53281      2.77026
1.025n                    2.54286      2.53272      2.80204
1.045n                    2.55219      2.53254      2.87247
1.055n                    2.55736      2.53245      2.91086
1.075n                    2.56878      2.53226      2.99329
1.085n                    2.57505      2.53216        3.037
1.105n                    2.58882      2.53197      3.12828
1.135n                     2.6129      2.53166      3.26797
1.155n                    2.63164      2.53145      3.35476
1.165n                    2.64192      2.53135      3.39429
1.175n                    2.65286      2.53124      3.43055
1.185n                     2.6645      2.53112      3.46302
1.195n                    2.67688      2.53101      3.49112
1.205n                       2.69       2.5309      3.51431
1.215n                    2.70388      2.53078      3.53227
1.225n                    2.71852      2.53066      3.54513
1.235n                     2.7339      2.53055      3.55368
1.255n                    2.76665      2.53032      3.56405
1.285n                     2.8202      2.53004      3.57049
1.305n                    2.85943      2.52993      3.57301
1.325n                    2.90155      2.52991      3.57485
1.345n                    2.94609      2.53004      3.57628
1.405n                    3.08475      2.53155      3.57938
1.425n                    3.12787      2.53253       3.5802
1.445n                     3.1673      2.53379      3.58096
1.465n                    3.20174      2.53535      3.58167
1.475n                    3.21665      2.53625      3.58202
1.485n                    3.22979      2.53723      3.58236
1.495n                    3.24106       2.5383      3.58269
1.505n                    3.25038      2.53945      3.58302
1.515n                    3.25779      2.54069      3.58335
1.525n                    3.26343      2.54201      3.58367
1.545n                     3.2708      2.54493      3.58432
1.565n                    3.27503      2.54823      3.58497
1.625n                    3.28024       2.5605      3.58699
1.655n                    3.28163      2.56807      3.58803
1.685n                    3.28269      2.57671      3.58909
1.725n                    3.28376      2.59009      3.59051
1.755n                    3.28444      2.60172      3.59154
1.785n                    3.28506      2.61492      3.59253
1.815n                    3.28563      2.62988      3.59346
1.845n                     3.2862      2.64673      3.59431
1.875n                    3.28675      2.66553      3.59508
1.905n                    3.28731       2.6862      3.59577
1.945n                    3.28807      2.71633      3.59655
1.975n                    3.28866      2.74062      3.59705
2.005n                    3.28927      2.76628      3.59749
2.095n                    3.29117       2.8479      3.59845
2.135n                    3.29203      2.88289      3.59875
2.155n                    3.29246      2.89935      3.59888
2.175n                    3.29288      2.91482        3.599
2.205n                    3.29349      2.93567      3.59915
2.225n                    3.29389      2.94766      3.59924
2.245n                    3.29427      2.95791      3.59932
2.255n                    3.29445      2.96235      3.59935
2.275n                    3.29481      2.96981      3.59942
2.295n                    3.29516      2.97545      3.59948
2.315n                    3.29549      2.97947      3.59954
2.355n                    3.29609      2.98412      3.59963
2.435n                    3.29711      2.98724      3.59976
2.555n                    3.29819      2.98908      3.59988
3.425n                    3.29995      2.99662          3.6
3.805n                    3.29999      2.99868          3.6
4.605n                        3.3      2.99985          3.6
7n                            3.3            3          3.6

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        776.419m     464.406m       1.1911
557p                     776.349m     464.399m      1.19073
625p                     777.359m      464.37m       1.1952
665p                     778.527m     464.633m      1.19565
705p                     779.418m     465.039m      1.19067
745p                     779.557m     465.369m      1.17901
775p                     779.002m     465.576m      1.16509
805p                      777.79m     465.747m      1.14534
825p                     776.603m     465.839m      1.12764
835p                     775.895m     465.877m      1.11685
855p                     774.243m     465.936m      1.09016
865p                     773.298m     465.957m      1.07387
875p                     772.276m     465.971m      1.05292
885p                     771.171m     465.979m      1.02648
895p                     769.986m      465.98m      994.19m
905p                     768.714m     465.975m     955.845m
915p                     767.358m     465.962m     911.755m
925p                      765.91m     465.942m     862.862m
965p                     759.151m      465.79m     651.576m
975p                     757.191m     465.733m     602.839m
985p                     755.107m     465.668m     557.734m
995p                     752.892m     465.596m     516.537m
1.005n                   750.534m     465.516m     479.239m
1.015n                   748.022m     465.428m      445.58m
1.025n                    745.34m     465.332m     415.213m
1.035n                   742.473m      465.23m     387.737m
1.045n                   739.401m     465.119m     362.784m
1.065n                   732.555m     464.875m     319.093m
1.085n                   724.592m     464.602m     281.919m
1.105n                   715.236m       464.3m     249.686m
1.125n                   704.147m      463.97m     221.297m
1.145n                   691.048m     463.611m     195.983m
1.165n                   675.973m     463.226m     173.206m
1.185n                   658.106m     462.814m     152.585m
1.195n                    647.35m     462.598m     142.996m
1.215n                   621.567m     462.147m     125.125m
1.235n                   589.798m      461.67m     108.866m
1.255n                   552.412m     461.168m     94.0967m
1.285n                   489.346m     460.368m     74.5327m
1.315n                   425.365m     459.511m     57.8698m
1.335n                   385.816m     458.908m     48.3013m
1.355n                   349.968m     458.279m     39.9163m
1.375n                   317.942m     457.624m     32.7145m
1.395n                   289.437m     456.941m     26.6136m
1.415n                       264m     456.229m      21.419m
1.445n                   230.618m     455.105m     15.2051m
1.465n                   210.984m     454.315m     12.0036m
1.495n                   184.707m     453.064m     8.40701m
1.525n                    161.56m     451.725m     5.88032m
1.555n                   140.982m     450.287m      3.6264m
1.585n                   122.571m     448.735m        2.33m
1.615n                   106.037m     447.052m     1.85112m
1.645n                   91.1708m     445.215m     1.49675m
1.685n                   73.6798m     442.482m     1.12575m
1.715n                   62.1649m     440.173m      908.69u
1.755n                   48.7839m     436.669m      686.92u
1.795n                   37.5128m     432.557m     520.845u
1.835n                   28.2269m     427.674m     396.225u
1.875n                   20.7992m     421.818m     302.191u
1.915n                   15.0977m     414.754m     231.216u
1.955n                   10.7456m     406.244m     177.381u
1.995n                   7.55453m     396.127m     136.492u
2.025n                   5.75737m     387.341m     112.846u
2.055n                   4.31036m      377.02m     92.6176u
2.085n                   3.05431m     364.684m      76.928u
2.105n                   2.36934m     355.234m      67.802u
2.125n                   1.93365m      344.81m     59.8018u
2.155n                   1.57308m     327.532m      49.181u
2.185n                    1.3293m     308.745m      41.209u
2.285n                   782.624u     243.603m     22.4671u
2.325n                   634.828u     219.386m     17.7118u
2.355n                   542.757u     202.445m     14.4751u
2.395n                   440.816u     181.562m     11.3978u
2.445n                   340.302u     158.095m     8.82044u
2.485n                   276.763u     141.248m     7.02971u
2.535n                   213.766u     122.318m     4.98555u
2.595n                   157.079u     102.323m     3.50688u
2.655n                   115.436u     84.8943m     2.46651u
2.715n                   84.8984u     69.7094m     1.73203u
2.785n                   59.4841u     54.5157m     1.41016u
2.855n                   41.5437u     41.7727m     745.865n
2.925n                   29.1951u     31.2572m      715.12n
2.995n                   20.3757u       22.77m     302.486n
3.065n                   14.3764u     16.1113m     385.187n
3.155n                   9.04076u     9.88673m     87.2929n
3.255n                   5.44127u     5.45765m     27.0023n
3.385n                   2.88838u     2.30385m     122.624n
3.525n                   1.44491u     963.479u     82.6269n
4.235n                   22.6249n     84.1763u     1.52642n
7n                      -733.358p     59.2363n    -29.6406n

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                             3.3            3          3.6
615p                      3.29965       2.9999      3.59954
785p                      3.30047      2.99991      3.60544
865p                      3.30112      2.99998      3.61552
875p                      3.30121      2.99999      3.61401
885p                       3.3013      3.00001      3.60987
895p                      3.30139      3.00002      3.60242
905p                      3.30148      3.00003      3.59152
915p                      3.30157      3.00004      3.57711
925p                      3.30167      3.00006      3.55959
935p                      3.30178      3.00007      3.53944
945p                      3.30189      3.00008      3.51731
965p                      3.30213      3.00011      3.46918
1.025n                    3.30318      3.00019      3.31608
1.055n                      3.304      3.00023      3.24224
1.085n                    3.30519      3.00026      3.17291
1.115n                    3.30686       3.0003      3.10889
1.155n                    3.30969      3.00035      3.03167
1.175n                    3.31064      3.00037       2.9961
1.195n                    3.30951      3.00039      2.96215
1.215n                    3.30534      3.00041      2.92947
1.225n                    3.30188      3.00042       2.9135
1.245n                    3.29182      3.00044      2.88208
1.255n                    3.28517      3.00045      2.86655
1.275n                    3.26867      3.00048      2.83572
1.295n                     3.2483       3.0005      2.80505
1.315n                    3.22479      3.00052      2.77445
1.345n                    3.18553      3.00055      2.72884
1.385n                    3.12971       3.0006      2.66971
1.415n                    3.08764      3.00064      2.62805
1.455n                    3.03347       3.0007      2.57817
1.495n                    2.98297      3.00076      2.53631
1.515n                    2.95936       3.0008      2.51862
1.545n                    2.92611      3.00086      2.49612
1.565n                    2.90535      3.00091      2.48371
1.595n                    2.87621      3.00099      2.46869
1.625n                    2.84921      3.00109       2.4575
1.655n                    2.82406       3.0012      2.44944
1.715n                    2.77793      3.00149      2.43776
1.785n                    2.72852        3.002      2.43306
1.865n                    2.67527      3.00296      2.43052
1.925n                    2.63801      3.00403      2.42942
1.975n                    2.61007      3.00513      2.42883
2.005n                    2.59515      3.00573      2.42857
2.035n                    2.58182      3.00588      2.42837
2.085n                    2.56327      3.00393      2.42812
2.115n                    2.55431      3.00088      2.42801
2.135n                     2.5492      2.99788      2.42795
2.175n                    2.54084      2.98927      2.42785
2.205n                    2.53601      2.98038       2.4278
2.235n                    2.53218      2.96938      2.42775
2.265n                    2.52906      2.95638      2.42772
2.295n                    2.52633       2.9416      2.42769
2.325n                    2.52426      2.92535      2.42767
2.355n                     2.5231      2.90801      2.42765
2.455n                    2.52098      2.84715      2.42762
2.505n                    2.52031      2.81761      2.42761
2.555n                    2.51982      2.78997       2.4276
2.595n                    2.51951      2.76955       2.4276
2.635n                    2.51927      2.75072      2.42759
2.685n                    2.51903      2.72938      2.42759
2.725n                    2.51889      2.71394      2.42759
2.775n                    2.51875      2.69644      2.42759
2.815n                    2.51866      2.68369      2.42759
2.855n                    2.51859      2.67188      2.42759
2.935n                    2.51849      2.65045      2.42759
3.035n                    2.51841      2.62658      2.42759
3.145n                    2.51837      2.60278      2.42759
3.245n                    2.51834      2.58334      2.42759
3.325n                    2.51833      2.56992      2.42759
3.405n                    2.51832      2.55902      2.42759
3.485n                    2.51832       2.5508      2.42759
3.585n                    2.51831      2.54388      2.42759
3.705n                    2.51831      2.53899      2.42759
3.815n                    2.51831      2.53683      2.42759
3.995n                    2.51831      2.53552      2.42759
4.645n                    2.51831       2.5344      2.42759
7n                        2.51831      2.53428      2.42759

[End]
