[IBIS Ver]      5.0
[File Name]     sg13g2_iopadout16ma.ibs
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
         low: 203.8, 213.9, 196.9.
         high: 304.8, 317.5, 297.6.
         Made by: inbisfit build sg13g2_IOPadOut16mA
[Disclaimer] This model is simulated from the open kit netlist with ngspice. It
         is provided as is and carries no warranty of any kind.

[Component]     sg13g2_IOPadOut16mA
[Manufacturer]  IHP (sg13g2_io, open source kit)
[Package]
| package parasitics are not modelled yet
| variable                    typ          min          max
R_pkg                           0            0            0
L_pkg                           0            0            0
C_pkg                           0            0            0
[Pin]  signal_name          model_name
pad    pad                  sg13g2_iopadout16ma
iovdd  iovdd                POWER
iovss  iovss                GND
vdd    vdd                  POWER
vss    vss                  GND

[Model]         sg13g2_iopadout16ma
Model_type      Output
| variable                    typ          min          max
C_comp                   254.308f     265.692f     247.243f

[Voltage Range]               3.3            3          3.6
[Temperature Range]            25          125          -40

[Pulldown]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -31.7482m    -23.2354m    -40.4573m
-1.175                   -16.589m    -11.0861m    -22.5024m
-1.05                   -15.7243m    -10.4108m    -21.4622m
-950m                   -14.9019m    -9.78788m    -20.4476m
-825m                   -13.6898m    -8.90412m     -18.924m
-725m                   -12.5624m    -8.10465m    -17.5076m
-650m                   -11.5977m    -7.44783m    -16.2221m
-575m                   -10.4955m    -6.72945m    -14.7322m
-500m                   -9.23606m    -5.93716m    -13.0021m
-425m                   -7.92598m    -5.06502m    -11.1988m
-325m                   -6.11894m    -3.88081m    -8.69127m
-200m                   -3.78808m    -2.38096m    -5.41569m
0                       -40.1508p     -1.4857n    -209.118p
100m                     1.84356m     1.13733m     2.67283m
200m                     3.59566m     2.20669m     5.23976m
300m                     5.22646m     3.19274m     7.63838m
375m                     6.34952m     3.86645m     9.30546m
450m                     7.38293m     4.48282m     10.8481m
525m                      8.3247m     5.04162m     12.2615m
600m                     9.17579m     5.54425m     13.5456m
700m                     10.1754m     6.13177m     15.0627m
775m                     10.8306m     6.51514m     16.0626m
875m                       11.59m     6.95788m     17.2279m
975m                     12.2338m     7.33192m     18.2214m
1.075                    12.7781m     7.64727m     19.0658m
1.175                    13.2378m      7.9131m     19.7823m
1.3                       13.714m     8.18806m     20.5276m
1.425                    14.1013m     8.41168m     21.1362m
1.55                     14.4181m     8.59476m     21.6353m
1.775                    14.8553m     8.84827m      22.325m
2.05                     15.2297m     9.06726m     22.9149m
2.375                    15.5322m     9.24677m     23.3878m
2.775                    15.7839m     9.39966m     23.7756m
3.375                    16.0357m     9.57537m     24.1505m
7.2                      17.5017m     10.6875m     26.0454m

[Pullup]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     40.5841m      23.183m     57.1577m
-1.175                   16.9532m     9.92741m     24.4199m
-1.075                   15.9421m     9.35747m      23.011m
-975m                     14.855m     8.73937m     21.4997m
-850m                    13.4255m      7.8959m     19.4578m
-775m                    12.4993m     7.36966m     18.0728m
-675m                    11.1275m     6.64139m     16.0025m
-575m                    9.58396m     5.81641m     13.7251m
-500m                     8.3401m      5.1215m     11.9131m
-425m                    7.04597m     4.37617m     10.0452m
-225m                    3.58944m     2.26083m     5.12811m
-125m                      1.954m     1.23268m     2.79433m
0                        924.463p     4.38057n     202.021p
125m                    -1.84942m    -1.17306m    -2.65164m
225m                    -3.25386m    -2.06545m    -4.67225m
350m                    -4.90212m    -3.11067m    -7.05829m
450m                    -6.12935m    -3.88426m    -8.85038m
550m                    -7.26848m    -4.59604m    -10.5308m
650m                    -8.31467m    -5.24206m    -12.0932m
750m                    -9.26536m    -5.82065m    -13.5334m
850m                    -10.1206m     -6.3326m    -14.8499m
950m                     -10.883m    -6.78078m    -16.0439m
1.075                   -11.7126m    -7.25829m    -17.3697m
1.175                   -12.2854m    -7.58097m    -18.3043m
1.3                     -12.8997m    -7.92007m    -19.3272m
1.425                   -13.4151m    -8.19861m    -20.2042m
1.55                    -13.8462m    -8.42723m    -20.9527m
1.7                     -14.2711m    -8.64864m    -21.7051m
1.85                    -14.6144m    -8.82469m    -22.3244m
2.1                     -15.0495m    -9.04445m    -23.1243m
2.375                   -15.3883m    -9.21348m    -23.7582m
2.675                   -15.6488m    -9.34272m    -24.2505m
3.05                    -15.8741m    -9.45451m    -24.6775m
3.475                   -16.0478m    -9.56794m    -25.0056m
4.075                   -16.3183m    -9.74883m    -25.3162m
4.175                   -16.3612m     -9.7773m    -25.4404m
7.2                     -17.6611m    -10.6387m    -27.3233m

[GND Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -31.9304m    -27.9861m     -37.446m
-1.175                  -4.03935m    -4.23746m    -4.57812m
-1.075                  -2.92196m     -3.2807m    -3.26716m
-975m                   -1.89922m    -2.38037m    -2.08625m
-900m                   -1.22345m    -1.75288m    -1.39461m
-825m                   -705.609u     -1.1755m    -961.602u
-725m                   -333.547u    -535.997u    -449.105u
-675m                   -190.918u    -309.933u    -244.115u
-625m                   -82.3854u    -164.663u    -95.9903u
-575m                   -10.8777u    -74.2242u    -1.61746u
-500m                           0    -1.91571u            0
0                               0            0            0
7.2                             0            0            0

[POWER Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     84.1772m     83.1686m     90.8803m
-1.175                   10.4861m     13.5739m     10.4404m
-1.05                    6.80141m     10.0488m     6.45572m
-975m                    4.75157m     8.00743m     4.32889m
-900m                    2.94462m     6.04474m     2.72617m
-825m                    1.62914m     4.19728m     1.82699m
-775m                    1.13506m     3.05564m     1.37959m
-700m                     675.74u     1.56366m     840.275u
-625m                    361.375u     627.535u     450.271u
-550m                    154.719u     247.206u     198.153u
-450m                    19.6081u     59.9974u     41.0248u
0                               0            0            0
7.2                             0            0            0

[Ramp]
| variable                    typ          min          max
dV/dt_r              465.852m/446.154p 278.643m/650.188p 714.662m/348.595p
dV/dt_f              469.015m/529.406p 279.431m/722.342p 703.448m/408.337p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        1.03611n      46.964n     4.44311n
685p                     245.198u     49.5915u     86.6065u
895p                    -921.156u     70.4725u    -5.66931m
1.015n                  -2.86145m     79.9705u    -13.8729m
1.055n                  -3.63305m     85.0713u    -10.8601m
1.095n                  -4.58302m     90.8643u    -928.425u
1.125n                  -5.47392m     94.8628u     12.9471m
1.155n                  -6.53286m     95.2201u     35.0919m
1.175n                  -7.34414m     90.4855u       56.51m
1.195n                  -8.38049m     77.9187u     85.6521m
1.205n                   -9.0417m     67.7677u     104.023m
1.215n                   -9.7437m     54.3021u      125.39m
1.245n                  -11.3105m    -5.74244u     202.005m
1.255n                  -11.5473m    -32.7402u      225.95m
1.305n                  -10.3115m    -215.712u      337.75m
1.355n                  -4.19743m    -467.704u     450.871m
1.395n                   5.53521m    -707.005u     542.577m
1.415n                    12.563m    -836.566u     588.189m
1.435n                   21.3879m    -971.767u     633.191m
1.455n                   32.3496m    -1.11213m     677.231m
1.475n                   45.8595m    -1.25739m     719.964m
1.495n                   62.3889m    -1.40757m     761.063m
1.515n                   82.3945m    -1.56292m      800.24m
1.555n                   130.505m     -1.8919m     871.923m
1.575n                   152.933m    -2.06779m      904.13m
1.595n                   175.019m    -2.25346m      933.82m
1.625n                   208.786m    -2.55508m      973.66m
1.655n                   243.202m    -2.89236m      1.00811
1.695n                   290.014m    -3.41322m      1.04637
1.715n                   313.666m    -3.70891m      1.06256
1.745n                   349.192m    -4.19885m      1.08363
1.775n                   384.431m    -4.74556m      1.10134
1.805n                   419.007m    -5.36175m      1.11617
1.845n                   463.397m    -6.33487m      1.13224
1.875n                   494.953m    -7.09231m      1.14199
1.905n                   524.696m     -7.6609m      1.15013
1.935n                   552.403m    -7.88754m      1.15692
1.985n                   593.714m    -7.28129m      1.16582
2.035n                   628.827m    -5.17275m       1.1724
2.085n                   658.042m    -1.19403m      1.17727
2.115n                    672.98m     2.27953m      1.17955
2.145n                   686.167m     6.71033m      1.18146
2.185n                   701.307m      14.337m      1.18352
2.215n                   711.046m     21.5341m      1.18478
2.245n                   719.559m     30.1667m      1.18582
2.275n                   726.991m      40.388m      1.18669
2.315n                   735.437m     56.8136m      1.18764
2.355n                    742.46m     75.9661m      1.18838
2.455n                   755.226m     121.395m      1.18961
2.565n                   763.822m     174.337m      1.19033
2.705n                    769.93m     242.543m      1.19077
2.765n                   771.537m     270.301m      1.19087
2.815n                   772.567m     292.141m      1.19093
2.875n                   773.521m     316.426m      1.19098
2.935n                   774.239m     338.347m      1.19102
2.985n                     774.7m     354.715m      1.19104
3.045n                   775.126m     372.084m      1.19106
3.115n                   775.492m     389.365m      1.19108
3.195n                   775.785m      405.56m      1.19109
3.275n                   775.985m     418.485m      1.19109
3.365n                   776.136m     429.809m       1.1911
3.465n                   776.243m     439.237m       1.1911
3.565n                    776.31m     446.143m       1.1911
3.685n                   776.357m     452.005m       1.1911
3.825n                   776.388m     456.527m       1.1911
4.015n                   776.406m     460.157m       1.1911
4.255n                   776.415m     462.461m       1.1911
4.565n                   776.418m     463.698m       1.1911
5.045n                   776.419m     464.257m       1.1911
20n                      776.419m     464.406m       1.1911

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                         2.51831      2.53428      2.42759
515p                      2.51825      2.53418      2.42764
557p                      2.51998      2.53534      2.42984
615p                       2.5194      2.53537       2.4258
705p                      2.51578       2.5349       2.4195
735p                      2.51438      2.53468      2.42292
765p                      2.51312      2.53444      2.43221
795p                        2.512      2.53419       2.4477
825p                      2.51139      2.53394      2.46951
855p                      2.51205      2.53368        2.498
875p                      2.51354      2.53351      2.52119
895p                      2.51605      2.53333      2.54832
915p                      2.51967      2.53315       2.5802
935p                      2.52445      2.53297      2.61785
945p                      2.52729      2.53288      2.63916
965p                       2.5339       2.5327      2.68688
985p                      2.54177      2.53251      2.74051
995p                      2.54619      2.53241      2.77048
1.005n                    2.55095      2.53232       2.8029
1.015n                    2.55604      2.53222      2.83765
1.035n                    2.56729      2.53202      2.91359
1.045n                    2.57348      2.53192      2.95452
1.065n                    2.58705      2.53171      3.04152
1.095n                    2.61079      2.53139      3.18085
1.115n                    2.62925      2.53117      3.27362
1.125n                    2.63938      2.53105      3.31779
1.135n                    2.65016      2.53093      3.35966
1.145n                    2.66164      2.53082      3.39872
1.155n                    2.67383       2.5307      3.43452
1.165n                    2.68678      2.53058      3.46653
1.175n                    2.70047      2.53046       3.4942
1.185n                     2.7149      2.53035        3.517
1.195n                    2.73002      2.53024       3.5346
1.205n                    2.74576      2.53013      3.54712
1.215n                    2.76209      2.53004      3.55535
1.225n                    2.77908      2.52997       3.5611
1.245n                    2.81539      2.52988       3.5678
1.275n                     2.8759      2.52996      3.57243
1.295n                    2.91973      2.53022      3.57449
1.325n                    2.98907      2.53098      3.57673
1.355n                    3.05921      2.53229      3.57836
1.385n                    3.12519      2.53422      3.57972
1.405n                    3.16487      2.53589      3.58052
1.425n                    3.19968      2.53788      3.58126
1.435n                    3.21483        2.539      3.58161
1.445n                    3.22825      2.54021      3.58196
1.455n                    3.23983      2.54151       3.5823
1.465n                    3.24948      2.54289      3.58264
1.475n                    3.25722      2.54437      3.58297
1.485n                    3.26315      2.54594       3.5833
1.505n                    3.27081      2.54937      3.58395
1.525n                    3.27525      2.55319       3.5846
1.555n                    3.27837      2.55968      3.58558
1.585n                    3.28045      2.56715      3.58659
1.625n                    3.28223      2.57876      3.58798
1.655n                    3.28318      2.58887      3.58904
1.695n                     3.2842       2.6045      3.59045
1.725n                    3.28485      2.61807      3.59149
1.755n                    3.28545      2.63344      3.59249
1.785n                    3.28603      2.65072      3.59342
1.805n                     3.2864       2.6633        3.594
1.835n                    3.28697      2.68369       3.5948
1.865n                    3.28753      2.70577      3.59552
1.895n                    3.28811      2.72949      3.59615
1.915n                    3.28851       2.7462      3.59653
1.945n                    3.28911      2.77248      3.59703
2.045n                    3.29123      2.86359      3.59826
2.075n                    3.29187      2.88934      3.59852
2.095n                     3.2923      2.90547      3.59868
2.115n                    3.29272      2.92051      3.59881
2.135n                    3.29314      2.93423      3.59894
2.165n                    3.29374      2.95185       3.5991
2.185n                    3.29413       2.9614      3.59919
2.205n                     3.2945       2.9691      3.59928
2.225n                    3.29486      2.97496      3.59935
2.245n                     3.2952      2.97917      3.59942
2.265n                    3.29553      2.98206      3.59948
2.295n                    3.29599      2.98476      3.59956
2.365n                    3.29691      2.98729       3.5997
2.475n                    3.29799      2.98907      3.59984
2.735n                     3.2993      2.99118      3.59996
3.435n                    3.29996      2.99734          3.6
3.805n                    3.29999      2.99897          3.6
4.305n                        3.3      2.99973          3.6
20n                           3.3            3          3.6

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        776.419m     464.406m       1.1911
535p                     776.391m     464.475m      1.19023
550p                     775.831m      464.37m      1.19147
595p                     777.769m     464.446m      1.19554
635p                     778.982m      464.98m      1.19598
675p                     779.736m     465.369m       1.1907
715p                     779.552m     465.652m      1.17879
755p                     778.211m     465.862m      1.15923
785p                     776.399m     465.969m      1.13775
795p                     775.639m     465.994m      1.12859
805p                       774.8m     466.011m      1.11677
815p                     773.883m     466.023m      1.09933
825p                     772.885m     466.026m       1.0761
835p                     771.808m     466.024m      1.04606
845p                     770.648m     466.013m      1.00919
855p                     769.405m     465.996m     965.654m
865p                     768.076m     465.969m     916.789m
895p                     763.551m     465.848m     755.529m
905p                     761.851m      465.79m     702.843m
915p                     760.048m     465.726m     652.853m
925p                     758.136m     465.653m      606.36m
935p                     756.109m     465.574m     563.628m
945p                     753.959m     465.485m     524.731m
955p                     751.678m      465.39m     489.419m
965p                     749.257m     465.285m     457.424m
975p                     746.684m     465.174m     428.348m
995p                     741.029m     464.929m     377.619m
1.015n                   734.568m     464.652m     334.741m
1.025n                   730.965m     464.503m     315.634m
1.045n                   722.818m     464.183m     281.135m
1.075n                   707.251m      463.65m     236.706m
1.095n                   691.555m     463.259m     210.866m
1.105n                    681.46m     463.053m     198.881m
1.115n                   669.751m     462.842m      187.45m
1.125n                   656.342m     462.622m     176.539m
1.135n                   641.214m     462.397m      166.11m
1.145n                   624.392m     462.165m     156.138m
1.165n                   586.237m     461.682m     137.469m
1.195n                    521.76m     460.909m     112.391m
1.225n                   456.779m     460.078m     90.5231m
1.245n                   416.725m     459.492m     77.6095m
1.255n                   398.059m      459.19m     71.6315m
1.265n                   380.339m      458.88m     65.9648m
1.285n                   347.678m     458.242m     55.5421m
1.305n                   318.438m     457.577m     46.2963m
1.325n                   292.189m     456.883m     38.1806m
1.345n                   268.502m      456.16m     31.1439m
1.365n                   246.995m     455.406m     25.1288m
1.385n                   227.346m      454.62m     20.0706m
1.415n                   200.794m     453.374m      14.114m
1.435n                   184.744m     452.497m     11.1045m
1.465n                   162.755m     451.101m     7.77375m
1.495n                   142.929m     449.599m     5.42635m
1.525n                   124.975m     447.976m       3.241m
1.565n                   103.598m     445.588m      1.9907m
1.615n                   80.5355m     442.163m      1.4012m
1.655n                   64.7392m     438.976m     1.05694m
1.705n                   48.0544m     434.266m     742.992u
1.765n                   32.1959m     427.177m     490.754u
1.805n                   23.9502m     421.252m     373.311u
1.835n                   18.8866m     415.965m     305.035u
1.875n                   13.4944m     407.173m     233.156u
1.895n                   11.3264m     401.591m     204.064u
1.915n                   9.47388m     395.022m     178.731u
1.935n                    7.9057m     387.395m     156.655u
1.955n                    6.5866m     378.689m     137.402u
1.975n                   5.47562m     368.937m     120.609u
1.995n                   4.52372m     358.224m     105.934u
2.035n                    2.8879m     334.501m       81.89u
2.135n                   1.24907m     270.136m     43.5302u
2.185n                    964.26u     239.465m     31.9695u
2.235n                   745.333u     211.329m     23.5052u
2.265n                   638.588u     195.783m     19.6544u
2.295n                   547.125u     181.222m     16.3524u
2.355n                   402.147u     154.845m     11.4298u
2.385n                    344.52u     142.902m     9.64952u
2.425n                   280.444u     128.131m     7.64832u
2.495n                   195.784u     105.101m     5.03332u
2.535n                   159.511u     93.3766m     3.99481u
2.575n                   129.998u     82.5957m     3.17399u
2.645n                   90.9443u     65.8189m     2.22005u
2.725n                    60.511u     49.6298m     1.44216u
2.795n                   42.3891u     37.8606m      901.98n
2.875n                   28.2473u      26.929m     567.621n
2.955n                   18.8366u     18.4489m     353.206n
3.045n                   11.9564u     11.4935m     296.546n
3.135n                   7.58577u     6.82295m     109.374n
3.235n                   4.58173u     3.63475m     48.1185n
3.345n                   2.63883u     1.65806m     98.6749n
3.455n                   1.51444u     878.938u    -10.2992n
4.215n                   33.6984n     66.9169u    -27.7681n
20n                      1.41625n     46.9606n      5.3078n

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                             3.3            3          3.6
575p                      3.29957      2.99974      3.59945
725p                      3.30042      2.99993      3.60423
805p                      3.30108      3.00001      3.61217
815p                      3.30116      3.00002      3.61014
825p                      3.30125      3.00003      3.60536
835p                      3.30134      3.00005      3.59732
845p                      3.30144      3.00006       3.5858
855p                      3.30153      3.00007      3.57082
865p                      3.30164      3.00008      3.55278
875p                      3.30174       3.0001      3.53228
905p                      3.30211      3.00014      3.46189
955p                      3.30299       3.0002      3.33619
985p                      3.30381      3.00024      3.26321
1.015n                    3.30501      3.00028      3.19471
1.045n                    3.30674      3.00031      3.13168
1.075n                    3.30822      3.00035      3.07428
1.105n                    3.30496      3.00038      3.02201
1.125n                    3.29866       3.0004      2.98954
1.145n                    3.28836      3.00043      2.95859
1.155n                    3.28162      3.00044      2.94356
1.175n                    3.26499      3.00046      2.91418
1.185n                    3.25521      3.00047      2.89974
1.205n                    3.23315      3.00049      2.87118
1.235n                    3.19548      3.00053      2.82859
1.325n                     3.0727      3.00064      2.69949
1.365n                    3.02099       3.0007      2.64381
1.395n                    2.98491      3.00075      2.60499
1.415n                    2.96229      3.00079      2.58111
1.445n                     2.9306      3.00085      2.54883
1.465n                    2.91092       3.0009      2.52988
1.485n                    2.89234      3.00095      2.51302
1.515n                    2.86635      3.00104      2.49164
1.545n                    2.84235      3.00114      2.47474
1.575n                       2.82      3.00127      2.46188
1.605n                    2.79897      3.00142      2.45249
1.635n                    2.77892       3.0016      2.44575
1.685n                    2.74695      3.00201      2.43671
1.715n                    2.72825      3.00233      2.43447
1.805n                    2.67315      3.00378        2.431
1.865n                    2.63786      3.00467      2.42973
1.895n                    2.62127      3.00417      2.42928
1.925n                    2.60576      3.00248      2.42893
1.955n                    2.59155      2.99927      2.42865
1.985n                    2.57881      2.99429      2.42843
2.015n                    2.56762      2.98736      2.42825
2.045n                    2.55801      2.97837      2.42812
2.065n                    2.55246      2.97123      2.42804
2.095n                    2.54534      2.95887      2.42795
2.115n                    2.54135      2.94962       2.4279
2.145n                    2.53637      2.93441      2.42783
2.195n                    2.53026      2.90638      2.42775
2.255n                    2.52496      2.87049      2.42769
2.315n                    2.52243      2.83482      2.42765
2.355n                    2.52157      2.81219      2.42764
2.415n                    2.52063      2.78085      2.42762
2.465n                    2.52006      2.75746      2.42761
2.525n                    2.51956      2.73266       2.4276
2.555n                    2.51936       2.7215       2.4276
2.595n                    2.51915      2.70779      2.42759
2.635n                    2.51898      2.69524      2.42759
2.675n                    2.51885      2.68371      2.42759
2.755n                    2.51866      2.66305      2.42759
2.875n                    2.51849      2.63607      2.42759
3.025n                    2.51839      2.60582      2.42759
3.155n                    2.51835      2.58191      2.42759
3.255n                    2.51833      2.56622      2.42759
3.335n                    2.51832      2.55627      2.42759
3.425n                    2.51832      2.54807      2.42759
3.525n                    2.51831      2.54215      2.42759
3.635n                    2.51831      2.53827      2.42759
3.745n                    2.51831      2.53645      2.42759
3.945n                    2.51831      2.53528      2.42759
4.695n                    2.51831      2.53435      2.42759
20n                       2.51831      2.53428      2.42759

[End]
