[IBIS Ver]      5.0
[File Name]     sg13g2_iopadtriout16ma.ibs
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
         C_comp is the mean of the low, high and disabled states. In fF, for
           typ, min and max:
         low: 203.8, 213.9, 196.9.
         high: 304.8, 317.5, 297.6.
         disabled: 168.7, 179.8, 160.5.
         Made by: inbisfit build sg13g2_IOPadTriOut16mA
[Disclaimer] This model is simulated from the open kit netlist with ngspice. It
         is provided as is and carries no warranty of any kind.

[Component]     sg13g2_IOPadTriOut16mA
[Manufacturer]  IHP (sg13g2_io, open source kit)
[Package]
| package parasitics are not modelled yet
| variable                    typ          min          max
R_pkg                           0            0            0
L_pkg                           0            0            0
C_pkg                           0            0            0
[Pin]  signal_name          model_name
pad    pad                  sg13g2_iopadtriout16ma
iovdd  iovdd                POWER
iovss  iovss                GND
vdd    vdd                  POWER
vss    vss                  GND

[Model]         sg13g2_iopadtriout16ma
Model_type      3-state
Enable          Active-High
| variable                    typ          min          max
C_comp                   225.765f     237.062f     218.345f

[Voltage Range]               3.3            3          3.6
[Temperature Range]            25          125          -40

[Pulldown]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -30.9694m    -22.6768m    -39.4215m
-1.175                  -16.3906m    -10.9453m    -22.2336m
-1.05                   -15.5556m    -10.2912m    -21.2329m
-950m                   -14.7564m    -9.68477m    -20.2496m
-825m                    -13.572m    -8.82061m    -18.7637m
-725m                   -12.4655m    -8.03589m    -17.3759m
-650m                   -11.5156m    -7.38951m    -16.1105m
-575m                   -10.4273m    -6.68097m    -14.6397m
-475m                   -8.79425m    -5.62272m    -12.4013m
-350m                   -6.57615m    -4.17732m    -9.32852m
-200m                   -3.78808m    -2.38094m    -5.41569m
0                       -152.621f   -3.343e-20    -166.767f
100m                     1.84356m     1.13733m     2.67283m
200m                     3.59566m     2.20669m     5.23976m
275m                     4.83302m     2.95574m     7.05657m
350m                     5.98494m     3.64819m     8.76322m
425m                     7.04861m     4.28379m     10.3481m
500m                     8.02096m      4.8617m     11.8048m
575m                     8.90201m     5.38281m     13.1318m
675m                     9.93947m     5.99337m     14.7037m
750m                     10.6208m      6.3925m     15.7419m
850m                     11.4116m     6.85404m     16.9535m
925m                     11.9253m     7.15285m     17.7447m
1.025                    12.5174m     7.49633m     18.6609m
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
7.2                      18.9517m     10.9698m     29.7506m

[Pullup]
| voltage                  I(typ)       I(min)       I(max)
-3.6                      41.888m     23.4047m     60.8629m
-1.175                   17.0754m     9.90389m     24.8921m
-1.05                    15.7433m     9.17544m     22.9597m
-950m                    14.6013m      8.5434m     21.3347m
-850m                    13.4398m     7.85763m     19.6163m
-775m                    12.5025m     7.33302m     18.1898m
-675m                    11.1212m     6.60852m     16.0769m
-575m                    9.57296m     5.78853m     13.7692m
-450m                    7.46914m     4.60906m     10.6913m
-250m                     4.0088m      2.5221m     5.72823m
-125m                      1.954m     1.23265m     2.79433m
0                        735.562f  1.11673e-17      61.209f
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
1.975                   -14.8504m    -8.94433m    -22.7562m
2.3                     -15.3073m    -9.17318m    -23.6058m
2.675                   -15.6488m    -9.34271m    -24.2505m
3.15                    -15.9212m    -9.47801m    -24.7667m
4.175                   -16.2325m    -9.63652m    -25.3478m
7.2                     -16.8104m    -9.97683m    -26.2875m

[GND Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -32.7093m    -28.5446m    -38.4818m
-1.175                  -4.23773m    -4.37824m    -4.84697m
-1.075                  -3.09652m    -3.40442m    -3.50432m
-975m                   -2.05046m    -2.48751m    -2.29199m
-900m                   -1.35769m    -1.84801m    -1.57731m
-825m                    -823.41u    -1.25901m    -1.12191m
-725m                   -430.446u    -604.752u    -580.889u
-675m                   -277.869u    -371.664u    -362.307u
-625m                    -159.76u    -219.629u    -201.098u
-550m                   -51.4646u    -88.2466u    -58.7153u
-450m                   -4.04167u    -16.0276u    -2.74409u
0                       -39.9982p     -1.4857n    -208.951p
7.2                      923.727p     4.38057n      201.96p

[POWER Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     82.8733m     82.9469m     87.1752m
-1.15                     9.6198m     12.8846m     9.17665m
-1.05                    6.73569m     10.0809m     6.13566m
-975m                    4.70937m     8.04108m     4.07909m
-925m                    3.47857m     6.72107m     2.96159m
-900m                     2.9207m     6.08337m     2.53469m
-825m                    1.61896m     4.23513m     1.68334m
-775m                    1.13184m     3.09227m     1.26263m
-700m                    680.137u      1.5976m     756.483u
-625m                    370.527u     658.021u     392.409u
-550m                    166.304u     273.707u     160.044u
-450m                    31.6909u     80.7652u     21.3266u
0                     6.85978e-24  2.35229e-22  1.76422e-24
7.2                             0            0            0

[Ramp]
| variable                    typ          min          max
dV/dt_r              465.852m/447.357p 278.643m/651.848p 714.662m/349.808p
dV/dt_f              469.015m/490.451p 279.431m/673.997p 703.448m/384.317p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        1.03611n      46.964n     4.44306n
705p                     222.517u     27.0688u     106.294u
915p                    -632.942u     64.7788u    -5.60526m
1.045n                  -2.67935m      74.336u     -14.264m
1.085n                  -3.42246m     78.4947u    -10.9184m
1.125n                  -4.31805m     83.6338u    -412.814u
1.155n                  -5.15143m     87.4002u     14.3313m
1.175n                  -5.79949m     90.2988u     28.9452m
1.185n                  -6.15022m      92.152u     38.1422m
1.205n                  -6.89423m     94.0462u     61.4622m
1.215n                  -7.28755m     93.8226u     76.1989m
1.225n                  -7.70523m     93.8449u     93.4715m
1.235n                  -8.16556m     91.8058u     113.627m
1.245n                  -8.70701m     89.2604u     136.756m
1.265n                  -10.0501m     77.1201u      187.35m
1.285n                  -11.2768m     54.3173u     233.498m
1.325n                  -12.0346m    -30.3046u     320.587m
1.355n                   -10.883m    -129.258u     387.388m
1.405n                  -4.88262m    -352.396u     501.106m
1.445n                   4.89954m    -574.341u     592.503m
1.465n                    12.055m    -696.714u     637.424m
1.485n                   21.1111m     -825.49u     681.352m
1.505n                   32.4369m    -959.983u     723.942m
1.525n                   46.4672m    -1.09971m      764.87m
1.545n                     63.67m     -1.2444m     803.851m
1.555n                   73.6009m    -1.31886m     822.548m
1.575n                   96.3005m    -1.47107m     858.183m
1.595n                   119.746m    -1.62877m     891.396m
1.625n                   151.987m     -1.8771m      936.51m
1.645n                   173.677m    -2.05259m     963.454m
1.665n                   195.754m    -2.23785m     987.956m
1.695n                   229.539m    -2.53893m      1.02037
1.735n                   275.858m     -2.9964m      1.05622
1.755n                   299.383m    -3.25503m      1.07136
1.785n                   334.881m    -3.68533m      1.09103
1.815n                   370.238m    -4.16756m      1.10754
1.845n                   405.127m    -4.69662m      1.12135
1.885n                   450.169m    -5.47633m      1.13632
1.915n                   482.371m     -6.1487m       1.1454
1.945n                   512.882m    -6.91003m      1.15297
1.975n                    541.43m    -7.63395m      1.15929
2.025n                   584.242m    -8.24199m      1.16757
2.065n                   614.022m    -7.89478m      1.17261
2.115n                   645.788m    -6.13474m      1.17742
2.165n                   671.966m    -2.54664m      1.18098
2.195n                   685.272m     678.693u      1.18265
2.225n                    696.98m     4.85815m      1.18405
2.275n                   713.383m     14.3276m      1.18588
2.305n                   721.601m     21.7617m      1.18674
2.325n                   726.489m     27.5462m      1.18724
2.365n                    735.02m      41.337m      1.18806
2.385n                   738.731m     49.5214m      1.18841
2.415n                    743.69m     63.2916m      1.18885
2.465n                    750.56m      84.883m      1.18944
2.525n                    756.94m     111.529m      1.18994
2.585n                   761.752m     139.487m      1.19029
2.685n                   767.284m     188.035m      1.19066
2.795n                   770.995m     241.486m      1.19087
2.855n                   772.338m     269.289m      1.19094
2.905n                     773.2m     291.186m      1.19099
2.965n                   773.998m     315.553m      1.19102
3.025n                   774.598m     337.565m      1.19105
3.085n                   775.049m     357.092m      1.19106
3.145n                   775.389m     374.147m      1.19108
3.215n                    775.68m     391.089m      1.19109
3.295n                   775.914m     406.943m      1.19109
3.375n                   776.073m     419.582m       1.1911
3.465n                   776.194m     430.645m       1.1911
3.565n                   776.279m     439.851m       1.1911
3.665n                   776.332m     446.591m       1.1911
3.775n                   776.368m     451.914m       1.1911
3.905n                   776.392m     456.207m       1.1911
4.095n                   776.408m     459.984m       1.1911
4.335n                   776.416m     462.382m       1.1911
4.645n                   776.419m     463.669m       1.1911
5.125n                   776.419m     464.251m       1.1911
20n                      776.419m     464.406m       1.1911

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                         2.51831      2.53428      2.42759
505p                      2.51829      2.53424      2.42762
585p                       2.5196      2.53514       2.4295
645p                      2.51933      2.53518      2.42471
725p                      2.51649        2.535      2.41959
755p                      2.51511      2.53484      2.42311
785p                      2.51379      2.53465      2.43248
815p                      2.51259      2.53444      2.44805
845p                      2.51164      2.53422      2.46995
875p                      2.51151      2.53398      2.49855
895p                      2.51227      2.53382      2.52183
915p                      2.51392      2.53365      2.54907
935p                       2.5166      2.53349      2.58109
955p                       2.5204      2.53332       2.6189
965p                      2.52273      2.53324       2.6403
985p                       2.5283      2.53306      2.68852
1.005n                     2.5351      2.53289      2.74305
1.015n                    2.53897       2.5328      2.77266
1.025n                    2.54317      2.53271      2.80462
1.035n                    2.54769      2.53262      2.83893
1.045n                    2.55255      2.53253      2.87546
1.065n                    2.56331      2.53235      2.95459
1.085n                    2.57554      2.53216      3.04078
1.115n                    2.59696      2.53186      3.17926
1.135n                    2.61359      2.53166      3.27214
1.145n                    2.62271      2.53155      3.31652
1.155n                    2.63241      2.53144      3.35863
1.165n                    2.64275      2.53134      3.39793
1.175n                    2.65375      2.53123      3.43395
1.185n                    2.66545      2.53111      3.46615
1.195n                    2.67788        2.531      3.49395
1.205n                    2.69107      2.53089      3.51682
1.215n                    2.70502      2.53077      3.53444
1.225n                    2.71973      2.53065      3.54693
1.235n                    2.73518      2.53054      3.55513
1.245n                    2.75132      2.53042      3.56089
1.255n                    2.76807      2.53031      3.56498
1.275n                    2.80325      2.53011       3.5693
1.295n                    2.84111      2.52997      3.57222
1.315n                    2.88197       2.5299      3.57428
1.345n                     2.9481      2.53004      3.57653
1.395n                    3.06428      2.53117      3.57909
1.415n                    3.10876      2.53203      3.57992
1.435n                    3.15005      2.53316      3.58069
1.455n                    3.18699      2.53458      3.58141
1.465n                     3.2034      2.53541      3.58176
1.475n                     3.2182      2.53632       3.5821
1.485n                    3.23122      2.53731      3.58243
1.495n                    3.24235      2.53838      3.58276
1.505n                    3.25153      2.53953      3.58309
1.515n                    3.25879      2.54078      3.58341
1.535n                    3.26833      2.54354      3.58405
1.565n                    3.27547      2.54836      3.58502
1.625n                    3.28044      2.56068      3.58702
1.665n                    3.28216      2.57105      3.58841
1.705n                    3.28336      2.58339      3.58983
1.745n                     3.2843        2.598      3.59123
1.775n                    3.28491       2.6107      3.59223
1.815n                    3.28568      2.63032      3.59348
1.845n                    3.28624      2.64723      3.59433
1.875n                    3.28678      2.66609       3.5951
1.905n                    3.28734      2.68682      3.59578
1.935n                    3.28791      2.70922      3.59638
1.965n                    3.28849      2.73309      3.59691
2.015n                     3.2895      2.77592      3.59763
2.115n                    3.29162      2.86651      3.59862
2.145n                    3.29226      2.89203      3.59883
2.165n                    3.29269        2.908      3.59895
2.185n                     3.2931      2.92285      3.59906
2.205n                    3.29351      2.93635      3.59915
2.235n                    3.29409       2.9536      3.59928
2.255n                    3.29447      2.96286      3.59936
2.275n                    3.29483      2.97025      3.59942
2.295n                    3.29517      2.97582      3.59948
2.315n                     3.2955      2.97976      3.59954
2.355n                     3.2961      2.98431      3.59963
2.425n                      3.297      2.98708      3.59975
2.565n                    3.29827      2.98921      3.59988
3.525n                    3.29997      2.99733          3.6
3.895n                    3.29999      2.99896          3.6
4.395n                        3.3      2.99973          3.6
20n                           3.3            3          3.6

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        776.419m     464.406m       1.1911
557p                     776.347m     464.398m      1.19073
625p                     777.375m     464.372m      1.19524
665p                     778.543m     464.637m      1.19565
705p                      779.43m     465.044m      1.19059
745p                     779.559m     465.373m      1.17884
775p                     778.994m      465.58m      1.16483
805p                      777.77m     465.751m      1.14495
825p                     776.574m     465.842m      1.12714
835p                     775.862m      465.88m      1.11628
855p                     774.202m     465.939m       1.0894
865p                     773.252m     465.959m        1.073
875p                     772.225m     465.973m      1.05186
885p                     771.115m     465.981m      1.02516
895p                     769.925m     465.982m     992.573m
905p                     768.648m     465.975m     953.914m
915p                     767.287m     465.963m     909.517m
925p                     765.834m     465.942m     860.352m
955p                     760.904m     465.838m     700.334m
965p                     759.051m     465.788m     648.641m
975p                     757.084m     465.731m     599.993m
985p                     754.993m     465.665m      555.09m
995p                     752.771m     465.593m     514.159m
1.005n                   750.405m     465.512m     477.139m
1.015n                   747.884m     465.424m     443.736m
1.025n                   745.193m     465.328m     413.591m
1.035n                   742.316m     465.225m     386.297m
1.055n                   735.923m     464.995m     338.821m
1.075n                   728.521m     464.736m     298.796m
1.105n                   714.974m     464.292m     248.855m
1.135n                   697.518m     463.784m     207.575m
1.155n                   683.354m     463.412m      183.64m
1.175n                   667.125m     463.012m     162.024m
1.195n                   646.791m     462.585m      142.41m
1.215n                   620.863m     462.133m     124.572m
1.235n                   588.935m     461.656m     108.345m
1.255n                   551.397m     461.153m     93.6095m
1.285n                   488.183m     460.351m     74.1109m
1.315n                   424.205m     459.493m     57.5353m
1.335n                   384.728m     458.889m     48.0141m
1.355n                   348.977m      458.26m     39.6536m
1.365n                   332.549m     457.935m     35.8914m
1.385n                   302.431m     457.265m      29.166m
1.405n                   275.603m     456.567m     23.4526m
1.425n                   251.599m     455.839m     18.6806m
1.445n                   229.989m     455.081m     14.7707m
1.465n                   210.405m      454.29m     11.6343m
1.485n                   192.547m     453.464m     9.16969m
1.515n                    168.48m     452.153m     6.45127m
1.535n                   153.979m     451.227m     5.00735m
1.565n                   134.195m     449.751m      2.8557m
1.615n                   105.654m     447.015m     1.80781m
1.665n                   81.7622m      443.85m     1.27313m
1.715n                    61.864m     440.123m     892.821u
1.775n                   42.6685m     434.635m     587.673u
1.845n                    26.041m     426.225m     364.516u
1.885n                   19.0261m     420.073m     278.108u
1.915n                   14.8195m     414.637m     226.839u
1.975n                   8.74223m     401.237m     152.414u
2.005n                    6.6636m     393.155m     125.753u
2.035n                   5.05038m     383.899m     103.064u
2.065n                   3.72853m     372.907m     85.4236u
2.085n                   2.93413m     364.414m     75.2027u
2.105n                   2.27286m     354.933m     66.2514u
2.135n                   1.72332m     338.907m     54.4319u
2.175n                     1.363m     314.736m     42.3482u
2.265n                   853.199u     255.889m     24.6624u
2.315n                   658.378u     224.872m     17.9042u
2.365n                   508.301u     196.679m     13.6036u
2.415n                    392.65u     171.512m     9.81809u
2.445n                   336.198u     157.794m     8.55709u
2.475n                   287.911u      145.03m     6.87527u
2.505n                   246.736u     133.147m     6.08836u
2.545n                   200.792u     118.554m     4.86961u
2.615n                   139.998u     96.0465m      3.0134u
2.685n                   97.8899u     76.8689m     2.28204u
2.755n                   68.3298u     60.5699m     1.31591u
2.825n                    47.906u     46.8292m     1.11542u
2.895n                   33.4432u     35.4044m     558.323n
2.975n                   22.2555u       24.92m     331.842n
3.055n                   14.8164u     16.8971m     188.992n
3.135n                   9.86667u     11.0192m     99.5451n
3.215n                   6.57082u     6.92921m     44.3188n
3.315n                   3.95159u     3.70808m     5.19115n
3.425n                    2.3335u     1.70869m     104.264n
3.545n                   1.29047u     879.166u     74.4685n
4.305n                   47.0061n     66.5401u     2.72739n
20n                      343.762p       47.12n     1.60448n

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                             3.3            3          3.6
615p                      3.29965       2.9999      3.59955
785p                      3.30047      2.99991      3.60547
865p                      3.30113      2.99998      3.61559
875p                      3.30122            3      3.61402
885p                       3.3013      3.00001       3.6098
895p                      3.30139      3.00002      3.60224
905p                      3.30148      3.00003       3.5912
915p                      3.30158      3.00004      3.57664
925p                      3.30168      3.00006      3.55897
935p                      3.30178      3.00007      3.53867
945p                      3.30189      3.00008      3.51641
965p                      3.30214      3.00011      3.46808
1.025n                    3.30319      3.00019       3.3147
1.055n                    3.30402      3.00023      3.24082
1.085n                    3.30521      3.00026      3.17149
1.115n                    3.30689       3.0003      3.10749
1.155n                    3.30973      3.00035      3.03031
1.175n                    3.31067      3.00037      2.99476
1.195n                     3.3095      3.00039      2.96083
1.215n                    3.30527      3.00041      2.92815
1.225n                    3.30176      3.00042      2.91218
1.245n                     3.2916      3.00044      2.88075
1.255n                    3.28489      3.00046      2.86522
1.275n                    3.26828      3.00048      2.83437
1.295n                    3.24779       3.0005      2.80367
1.315n                    3.22418      3.00052      2.77305
1.345n                     3.1848      3.00055      2.72741
1.375n                    3.14299      3.00059      2.68277
1.425n                    3.07295      3.00065      2.61358
1.465n                    3.01958      3.00071      2.56573
1.505n                    2.97017      3.00078      2.52619
1.525n                    2.94715      3.00082      2.50968
1.555n                    2.91478      3.00089       2.4889
1.575n                    2.89459      3.00094      2.47757
1.605n                    2.86623      3.00102      2.46402
1.635n                    2.83992      3.00112      2.45408
1.665n                    2.81533      3.00124      2.44694
1.715n                    2.77726      3.00149      2.43751
1.745n                    2.75568      3.00169      2.43493
1.825n                    2.70087      3.00243      2.43151
1.895n                    2.65561      3.00346      2.42986
1.955n                    2.62024      3.00469      2.42901
2.005n                    2.59463      3.00574      2.42855
2.045n                    2.57728      3.00575      2.42829
2.075n                    2.56621      3.00458      2.42815
2.105n                    2.55677      3.00204      2.42803
2.125n                    2.55135      2.99942      2.42797
2.155n                    2.54444      2.99392      2.42789
2.175n                    2.54059      2.98914      2.42784
2.195n                    2.53728      2.98342      2.42781
2.225n                    2.53318      2.97307      2.42776
2.265n                    2.52891       2.9561      2.42772
2.285n                    2.52707       2.9464       2.4277
2.315n                    2.52472      2.93057      2.42767
2.365n                    2.52274      2.90166      2.42765
2.455n                    2.52094      2.84671      2.42762
2.505n                    2.52029      2.81717      2.42761
2.555n                     2.5198      2.78955       2.4276
2.605n                    2.51943       2.7643       2.4276
2.655n                    2.51915      2.74153      2.42759
2.715n                    2.51891      2.71733      2.42759
2.775n                    2.51874      2.69614      2.42759
2.845n                     2.5186      2.67448      2.42759
2.895n                    2.51853      2.66059      2.42759
2.945n                    2.51848       2.6477      2.42759
3.005n                    2.51843      2.63325      2.42759
3.075n                    2.51839      2.61744      2.42759
3.205n                    2.51835      2.59062      2.42759
3.265n                    2.51834      2.57959      2.42759
3.315n                    2.51833       2.5713      2.42759
3.405n                    2.51832      2.55888      2.42759
3.455n                    2.51832      2.55346      2.42759
3.505n                    2.51832      2.54905      2.42759
3.605n                    2.51831      2.54279      2.42759
3.725n                    2.51831       2.5384      2.42759
3.845n                    2.51831       2.5365      2.42759
4.045n                    2.51831      2.53531      2.42759
4.785n                    2.51831      2.53436      2.42759
20n                       2.51831      2.53428      2.42759

[End]
