[IBIS Ver]      5.0
[File Name]     sg13g2_iopadtriout16ma.ibs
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
dV/dt_r              465.852m/447.357p 278.643m/651.847p 714.662m/349.808p
dV/dt_f              469.015m/490.451p 279.43m/673.996p 703.448m/384.317p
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
1.075n                  -3.22524m     76.6832u    -12.3316m
1.105n                  -3.84465m     80.9468u    -6.72487m
1.135n                  -4.57737m     84.4513u     3.70399m
1.155n                  -5.15143m     87.4002u     14.3313m
1.175n                  -5.79949m     90.2988u     28.9452m
1.195n                  -6.51451m     92.7368u     48.8891m
1.215n                  -7.28755m     93.8226u     76.1989m
1.225n                  -7.70523m     93.8449u     93.4715m
1.235n                  -8.16556m     91.8058u     113.627m
1.275n                  -10.7166m     66.7721u     210.808m
1.325n                  -12.0346m    -30.3046u     320.587m
1.365n                  -10.1277m    -168.029u      409.84m
1.405n                  -4.88262m    -352.396u     501.106m
1.435n                   1.93732m    -516.135u      569.82m
1.465n                    12.055m    -696.714u     637.424m
1.495n                   26.4647m    -892.342u     702.856m
1.515n                   39.0851m    -1.02949m      744.65m
1.535n                   54.6435m    -1.17171m     784.634m
1.555n                   73.6009m    -1.31886m     822.548m
1.585n                   108.341m    -1.54895m      875.09m
1.615n                   141.185m     -1.7927m     922.106m
1.635n                   162.697m    -1.96397m     950.298m
1.665n                   195.754m    -2.23785m     987.956m
1.685n                   218.213m    -2.43496m      1.01012
1.715n                    252.55m    -2.75851m      1.03928
1.745n                   287.627m     -3.1228m        1.064
1.775n                   323.028m     -3.5362m      1.08485
1.805n                   358.498m    -4.00118m      1.10236
1.835n                   393.571m    -4.51545m      1.11702
1.885n                   450.169m    -5.47633m      1.13632
1.925n                   492.749m     -6.3952m      1.14808
1.965n                   532.146m    -7.40987m      1.15731
1.995n                   559.291m     -7.9941m      1.16291
2.025n                   584.242m    -8.24199m      1.16757
2.055n                   606.947m    -8.06209m      1.17147
2.085n                   627.438m    -7.38403m      1.17471
2.115n                   645.788m    -6.13474m      1.17742
2.145n                   662.124m    -4.22932m      1.17968
2.175n                   676.589m    -1.56954m      1.18157
2.215n                   693.245m     3.35061m      1.18361
2.245n                   703.979m      8.2427m      1.18485
2.295n                   718.984m     19.1239m      1.18647
2.335n                   728.771m      30.705m      1.18746
2.375n                   736.918m     45.3061m      1.18824
2.425n                   745.195m     67.7687m      1.18899
2.515n                   755.997m     106.991m      1.18987
2.605n                   763.076m     149.048m      1.19039
2.775n                   770.456m     231.936m      1.19085
2.865n                   772.528m     273.772m      1.19095
2.915n                   773.349m       295.4m      1.19099
2.955n                    773.88m     311.649m      1.19102
2.995n                   774.319m     326.865m      1.19103
3.035n                   774.682m     340.993m      1.19105
3.085n                   775.049m     357.092m      1.19106
3.145n                   775.389m     374.147m      1.19108
3.195n                   775.606m     386.558m      1.19108
3.255n                   775.808m     399.451m      1.19109
3.315n                   775.959m     410.382m      1.19109
3.375n                   776.073m     419.582m       1.1911
3.435n                   776.159m     427.286m       1.1911
3.505n                   776.233m     434.672m       1.1911
3.575n                   776.285m     440.624m       1.1911
3.645n                   776.324m     445.408m       1.1911
3.725n                   776.354m     449.724m       1.1911
3.805n                   776.375m     453.069m       1.1911
4.005n                   776.402m     458.481m       1.1911
4.255n                   776.414m     461.779m       1.1911
4.535n                   776.418m     463.351m       1.1911
4.925n                   776.419m      464.11m       1.1911
7n                       776.419m     464.405m       1.1911

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                         2.51831      2.53428      2.42759
505p                      2.51829      2.53424      2.42762
585p                       2.5196      2.53514       2.4295
695p                      2.51776      2.53512      2.42047
735p                      2.51603      2.53495      2.42016
765p                      2.51466      2.53478      2.42555
795p                      2.51337      2.53459      2.43698
825p                      2.51223      2.53437      2.45464
855p                      2.51147      2.53414       2.4787
875p                      2.51151      2.53398      2.49855
895p                      2.51227      2.53382      2.52183
925p                      2.51513      2.53357      2.56442
945p                      2.51836      2.53341       2.5992
955p                       2.5204      2.53332       2.6189
975p                      2.52536      2.53315      2.66351
985p                       2.5283      2.53306      2.68852
1.005n                     2.5351      2.53289      2.74305
1.015n                    2.53897       2.5328      2.77266
1.025n                    2.54317      2.53271      2.80462
1.045n                    2.55255      2.53253      2.87546
1.055n                    2.55775      2.53244      2.91406
1.075n                    2.56923      2.53225      2.99688
1.085n                    2.57554      2.53216      3.04078
1.105n                    2.58938      2.53196      3.13236
1.135n                    2.61359      2.53166      3.27214
1.155n                    2.63241      2.53144      3.35863
1.165n                    2.64275      2.53134      3.39793
1.175n                    2.65375      2.53123      3.43395
1.185n                    2.66545      2.53111      3.46615
1.195n                    2.67788        2.531      3.49395
1.205n                    2.69107      2.53089      3.51682
1.215n                    2.70502      2.53077      3.53444
1.225n                    2.71973      2.53065      3.54693
1.235n                    2.73518      2.53054      3.55513
1.255n                    2.76807      2.53031      3.56498
1.285n                     2.8218      2.53003      3.57101
1.305n                    2.86117      2.52992       3.5734
1.325n                    2.90344      2.52991      3.57515
1.345n                     2.9481      2.53004      3.57653
1.405n                    3.08685      2.53157      3.57952
1.425n                    3.12987      2.53256      3.58032
1.445n                    3.16915      2.53384      3.58106
1.465n                     3.2034      2.53541      3.58176
1.475n                     3.2182      2.53632       3.5821
1.485n                    3.23122      2.53731      3.58243
1.495n                    3.24235      2.53838      3.58276
1.505n                    3.25153      2.53953      3.58309
1.515n                    3.25879      2.54078      3.58341
1.525n                    3.26429      2.54211      3.58373
1.545n                    3.27141      2.54505      3.58438
1.565n                    3.27547      2.54836      3.58502
1.625n                    3.28044      2.56068      3.58702
1.655n                    3.28179      2.56829      3.58806
1.685n                     3.2828      2.57696      3.58912
1.725n                    3.28385      2.59039      3.59053
1.755n                    3.28451      2.60206      3.59157
1.785n                    3.28511      2.61531      3.59256
1.815n                    3.28568      2.63032      3.59348
1.845n                    3.28624      2.64723      3.59433
1.875n                    3.28678      2.66609       3.5951
1.905n                    3.28734      2.68682      3.59578
1.945n                     3.2881      2.71702      3.59656
1.975n                    3.28869      2.74136      3.59706
2.005n                    3.28929      2.76707       3.5975
2.095n                    3.29119      2.84875      3.59846
2.135n                    3.29205      2.88371      3.59876
2.155n                    3.29248      2.90014      3.59889
2.175n                    3.29289      2.91558        3.599
2.205n                    3.29351      2.93635      3.59915
2.225n                     3.2939      2.94829      3.59924
2.245n                    3.29428      2.95847      3.59932
2.265n                    3.29465      2.96679      3.59939
2.275n                    3.29483      2.97025      3.59942
2.295n                    3.29517      2.97582      3.59948
2.315n                     3.2955      2.97976      3.59954
2.355n                     3.2961      2.98431      3.59963
2.435n                    3.29712      2.98733      3.59976
2.555n                     3.2982      2.98911      3.59988
3.425n                    3.29995      2.99663          3.6
3.815n                    3.29999      2.99872          3.6
4.615n                        3.3      2.99985          3.6
7n                            3.3            3          3.6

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
1.065n                   732.362m     464.869m     318.008m
1.085n                   724.368m     464.595m     280.981m
1.105n                   714.974m     464.292m     248.855m
1.125n                   703.838m      463.96m     220.546m
1.145n                   690.684m     463.601m     195.294m
1.165n                   675.553m     463.215m     172.565m
1.185n                   657.608m     462.802m     151.983m
1.195n                   646.791m     462.585m      142.41m
1.215n                   620.863m     462.133m     124.572m
1.235n                   588.935m     461.656m     108.345m
1.255n                   551.397m     461.153m     93.6095m
1.285n                   488.183m     460.351m     74.1109m
1.315n                   424.205m     459.493m     57.5353m
1.335n                   384.728m     458.889m     48.0141m
1.355n                   348.977m      458.26m     39.6536m
1.375n                   317.051m     457.603m     32.3981m
1.395n                   288.636m     456.919m      26.187m
1.415n                   263.277m     456.207m     20.9536m
1.445n                   229.989m     455.081m     14.7707m
1.465n                   210.405m      454.29m     11.6343m
1.495n                   184.188m     453.037m     8.15202m
1.525n                   161.088m     451.696m     5.71579m
1.555n                   140.546m     450.255m       3.517m
1.585n                   122.164m     448.701m     2.26316m
1.615n                   105.654m     447.015m     1.80781m
1.645n                     90.81m     445.175m     1.46659m
1.685n                   73.3509m     442.436m     1.10544m
1.715n                    61.864m     440.123m     892.821u
1.755n                   48.5315m      436.61m     675.162u
1.795n                   37.3155m     432.489m     511.863u
1.835n                   28.0645m     427.593m      389.23u
1.875n                   20.6232m     421.721m     296.679u
1.915n                   14.8195m     414.637m     226.839u
1.955n                   10.4556m     406.103m     173.903u
1.995n                   7.29722m     395.959m     133.688u
2.025n                   5.54642m     387.149m     110.463u
2.055n                   4.14855m     376.793m     90.5944u
2.085n                   2.93413m     364.414m     75.2027u
2.105n                   2.27286m     354.933m     66.2514u
2.125n                   1.85854m     344.478m     58.4077u
2.155n                   1.52143m     327.156m     47.9969u
2.185n                   1.29276m     308.337m     40.1938u
2.285n                   769.233u     243.185m     21.8655u
2.325n                   625.272u     218.992m      17.223u
2.355n                   535.168u     202.074m     14.0623u
2.395n                   435.559u     181.223m     11.0631u
2.445n                   336.198u     157.794m     8.55709u
2.485n                   273.547u     140.975m     6.81506u
2.535n                   211.267u     122.076m     4.82476u
2.595n                   155.148u     102.113m     3.38959u
2.655n                   114.017u     84.7128m     2.38109u
2.715n                   83.8437u     69.5522m     1.66998u
2.785n                   58.7361u     54.3832m       1.362u
2.855n                    41.009u     41.6618m      716.96n
2.925n                   28.8148u     31.1654m     690.073n
2.995n                   20.1024u     22.6953m      289.71n
3.065n                   14.1823u     16.0519m     371.402n
3.155n                   8.91323u     9.84406m     83.1035n
3.255n                   5.36186u     5.42968m     25.5169n
3.385n                   2.84668u     2.28833m     117.518n
3.525n                   1.42369u     956.939u     78.6148n
4.235n                   21.2463n     83.7649u     3.78498n
7n                      -909.828p     58.9087n    -31.0182n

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
1.385n                    3.12888       3.0006       2.6683
1.415n                    3.08677      3.00064      2.62669
1.455n                    3.03259       3.0007      2.57695
1.495n                     2.9821      3.00077      2.53526
1.515n                    2.95851       3.0008      2.51767
1.545n                    2.92529      3.00087      2.49531
1.565n                    2.90455      3.00091      2.48299
1.595n                    2.87544      3.00099      2.46811
1.625n                    2.84848      3.00109      2.45704
1.655n                    2.82335       3.0012      2.44907
1.715n                    2.77726      3.00149      2.43751
1.785n                    2.72787      3.00201      2.43295
1.865n                    2.67463      3.00296      2.43045
1.925n                     2.6374      3.00404      2.42938
1.975n                    2.60951      3.00514       2.4288
2.005n                    2.59463      3.00574      2.42855
2.035n                    2.58135      3.00588      2.42835
2.085n                    2.56288       3.0039       2.4281
2.115n                    2.55397      3.00083        2.428
2.135n                    2.54889       2.9978      2.42794
2.175n                    2.54059      2.98914      2.42784
2.205n                    2.53581       2.9802      2.42779
2.235n                    2.53201      2.96915      2.42775
2.265n                    2.52891       2.9561      2.42772
2.295n                    2.52621      2.94128      2.42769
2.325n                    2.52416        2.925      2.42767
2.355n                    2.52303      2.90763      2.42765
2.455n                    2.52094      2.84671      2.42762
2.505n                    2.52029      2.81717      2.42761
2.555n                     2.5198      2.78955       2.4276
2.595n                     2.5195      2.76915       2.4276
2.635n                    2.51926      2.75034      2.42759
2.675n                    2.51906       2.7331      2.42759
2.715n                    2.51891      2.71733      2.42759
2.765n                    2.51876      2.69948      2.42759
2.805n                    2.51867      2.68649      2.42759
2.845n                     2.5186      2.67448      2.42759
2.925n                     2.5185      2.65275      2.42759
3.025n                    2.51842      2.62863      2.42759
3.135n                    2.51837      2.60464      2.42759
3.235n                    2.51834      2.58497      2.42759
3.315n                    2.51833       2.5713      2.42759
3.395n                    2.51832      2.56009      2.42759
3.475n                    2.51832      2.55158      2.42759
3.575n                    2.51831      2.54436      2.42759
3.695n                    2.51831      2.53925      2.42759
3.805n                    2.51831      2.53693      2.42759
3.985n                    2.51831      2.53556      2.42759
4.635n                    2.51831      2.53441      2.42759
7n                        2.51831      2.53428      2.42759

[End]
