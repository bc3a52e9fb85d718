Predicted against simulated Gm
==============================

.. Written by laura report (laura/report.tcl) from the runs named below. Run it again rather than editing this file.

LAURA's model puts each input device on the square law, g_m = sqrt(2 I K), with its threshold at its own body-to-source voltage, and each degeneration device on the triode law with the bulk-charge factor on its Vds^2 term. It solves every pair at each Vid and sums pairs A, B and C. K, Vth0, gamma and phiF come from fits of drain current at a ladder of levels (current for an input device, conductance for a triode device), and each device takes the fit at its own level at Vid = 0. The model is fed the bias that the schematic's operating point gives: the tail currents, VC and the two well voltages. It is compared with the dc bench on the schematic of gm_cell.

Runs
----

Commit ef4c375 with uncommitted changes, schematic netlists cells/gm_core.spice and cells/gm_cell.spice, 36 ngspice runs in build/prediction: one dc run with and one without the shift (the shifted-well inputs moved to VB_REF) at each corner and at codes 0, 8 and 15, one fit run a corner, and one .ac run at tt and CODE 8.

Gm and range
------------

The device gm error is the worst of the six input devices. The curve gap is the largest difference of the model's Gm(Vid) from the bench's over Vid within +-0.25 V, against the bench's Gm(0). Ranges are at +-5 % of each curve's own Gm(0).

=======  ====  =================  ==================  ================  =============  ===========  =================  ===============  =======================  =====================
corner   code  device gm error %  Gm(0) ngspice uA/V  Gm(0) model uA/V  Gm(0) error %  curve gap %  range ngspice Vpp  range model Vpp  range no shift, ngspice  range no shift, model
=======  ====  =================  ==================  ================  =============  ===========  =================  ===============  =======================  =====================
tt       0     +2.5 (M2A)         61.56               60.45             -1.8           -5.4         0.813              0.686            0.796                    0.685                
tt       8     +2.6 (M2A)         79.79               78.86             -1.2           -2.4         0.779              0.763            0.770                    0.760                
tt       15    +1.7 (M2A)         95.44               94.89             -0.6           -1.0         0.783              0.815            0.781                    0.811                
ss_cold  0     +1.1 (M2A)         65.22               63.60             -2.5           -5.3         0.692              0.579            0.669                    0.576                
ss_cold  8     +1.9 (M2A)         83.07               81.23             -2.2           -3.4         0.701              0.645            0.688                    0.643                
ss_cold  15    +1.5 (M2A)         98.45               96.39             -2.1           -2.7         0.757              0.693            0.764                    0.690                
ss_hot   0     +3.5 (M2A)         59.43               58.84             -1.0           -1.8         0.719              0.773            0.708                    0.769                
ss_hot   8     +3.9 (M2A)         76.10               75.31             -1.0           -1.0         0.703              0.853            0.694                    0.848                
ss_hot   15    +3.4 (M2A)         88.48               87.85             -0.7           -0.7         0.741              0.908            0.741                    0.908                
ff_cold  0     +1.3 (M2A)         68.13               66.92             -1.8           -8.2         0.800              0.560            0.776                    0.558                
ff_cold  8     +1.6 (M2A)         86.45               84.96             -1.7           -5.3         0.784              0.627            0.766                    0.627                
ff_cold  15    +0.9 (M2A)         102.58              100.63            -1.9           -4.1         0.791              0.676            0.780                    0.675                
ff_hot   0     +2.6 (M2A)         59.80               58.95             -1.4           -4.9         0.861              0.762            0.848                    0.760                
ff_hot   8     +2.5 (M2A)         77.70               76.98             -0.9           -1.8         0.796              0.848            0.786                    0.844                
ff_hot   15    +1.7 (M2A)         91.63               91.28             -0.4           -0.5         0.790              0.911            0.783                    0.907                
=======  ====  =================  ==================  ================  =============  ===========  =================  ===============  =======================  =====================

Device gm
---------

sqrt(2 I K) of each input device at its operating-point current, against ngspice's gm (all units of the device summed).

=======  ====  ======  ======  ================  ===============  =======
corner   code  device  I uA    sqrt(2 I K) uA/V  ngspice gm uA/V  error %
=======  ====  ======  ======  ================  ===============  =======
tt       0     M1A     8.949   196.12            193.18           +1.5   
tt       0     M2A     9.510   207.85            202.73           +2.5   
tt       0     M1B     9.510   207.85            202.73           +2.5   
tt       0     M2B     8.949   196.12            193.18           +1.5   
tt       0     M1C     4.608   99.52             98.15            +1.4   
tt       0     M2C     4.608   99.52             98.15            +1.4   
tt       8     M1A     11.755  251.87            247.21           +1.9   
tt       8     M2A     12.727  269.74            262.96           +2.6   
tt       8     M1B     12.727  269.74            262.96           +2.6   
tt       8     M2B     11.755  251.87            247.21           +1.9   
tt       8     M1C     6.109   128.52            126.34           +1.7   
tt       8     M2C     6.109   128.52            126.34           +1.7   
tt       15    M1A     14.145  294.75            291.29           +1.2   
tt       15    M2A     15.572  318.87            313.51           +1.7   
tt       15    M1B     15.572  318.87            313.51           +1.7   
tt       15    M2B     14.145  294.75            291.29           +1.2   
tt       15    M1C     7.412   151.19            149.68           +1.0   
tt       15    M2C     7.412   151.19            149.68           +1.0   
ss_cold  0     M1A     8.230   209.79            209.57           +0.1   
ss_cold  0     M2A     8.797   223.95            221.56           +1.1   
ss_cold  0     M1B     8.797   223.95            221.56           +1.1   
ss_cold  0     M2B     8.230   209.79            209.57           +0.1   
ss_cold  0     M1C     4.249   106.72            105.88           +0.8   
ss_cold  0     M2C     4.249   106.72            105.88           +0.8   
ss_cold  8     M1A     10.812  271.01            267.29           +1.4   
ss_cold  8     M2A     11.782  292.24            286.71           +1.9   
ss_cold  8     M1B     11.782  292.24            286.71           +1.9   
ss_cold  8     M2B     10.812  271.01            267.29           +1.4   
ss_cold  8     M1C     5.634   138.06            135.94           +1.6   
ss_cold  8     M2C     5.634   138.06            135.94           +1.6   
ss_cold  15    M1A     13.004  317.89            314.24           +1.2   
ss_cold  15    M2A     14.421  346.36            341.37           +1.5   
ss_cold  15    M1B     14.421  346.36            341.37           +1.5   
ss_cold  15    M2B     13.004  317.89            314.24           +1.2   
ss_cold  15    M1C     6.835   162.50            160.80           +1.1   
ss_cold  15    M2C     6.835   162.50            160.80           +1.1   
ss_hot   0     M1A     8.638   164.50            162.87           +1.0   
ss_hot   0     M2A     9.704   184.44            178.20           +3.5   
ss_hot   0     M1B     9.704   184.44            178.20           +3.5   
ss_hot   0     M2B     8.638   164.50            162.87           +1.0   
ss_hot   0     M1C     4.575   86.28             85.35            +1.1   
ss_hot   0     M2C     4.575   86.28             85.35            +1.1   
ss_hot   8     M1A     11.207  210.83            207.02           +1.8   
ss_hot   8     M2A     13.102  241.90            232.84           +3.9   
ss_hot   8     M1B     13.102  241.90            232.84           +3.9   
ss_hot   8     M2B     11.207  210.83            207.02           +1.8   
ss_hot   8     M1C     6.058   112.00            110.21           +1.6   
ss_hot   8     M2C     6.058   112.00            110.21           +1.6   
ss_hot   15    M1A     13.334  245.57            242.31           +1.3   
ss_hot   15    M2A     16.158  288.48            278.87           +3.4   
ss_hot   15    M1B     16.158  288.48            278.87           +3.4   
ss_hot   15    M2B     13.334  245.57            242.31           +1.3   
ss_hot   15    M1C     7.342   132.03            130.84           +0.9   
ss_hot   15    M2C     7.342   132.03            130.84           +0.9   
ff_cold  0     M1A     9.060   231.29            229.25           +0.9   
ff_cold  0     M2A     9.378   239.01            235.92           +1.3   
ff_cold  0     M1B     9.378   239.01            235.92           +1.3   
ff_cold  0     M2B     9.060   231.29            229.25           +0.9   
ff_cold  0     M1C     4.605   115.59            114.28           +1.1   
ff_cold  0     M2C     4.605   115.59            114.28           +1.1   
ff_cold  8     M1A     11.973  297.85            293.64           +1.4   
ff_cold  8     M2A     12.509  309.25            304.24           +1.6   
ff_cold  8     M1B     12.509  309.25            304.24           +1.6   
ff_cold  8     M2B     11.973  297.85            293.64           +1.4   
ff_cold  8     M1C     6.113   148.73            146.73           +1.4   
ff_cold  8     M2C     6.113   148.73            146.73           +1.4   
ff_cold  15    M1A     14.483  349.54            346.63           +0.8   
ff_cold  15    M2A     15.256  364.67            361.24           +0.9   
ff_cold  15    M1B     15.256  364.67            361.24           +0.9   
ff_cold  15    M2B     14.483  349.54            346.63           +0.8   
ff_cold  15    M1C     7.423   174.68            173.61           +0.6   
ff_cold  15    M2C     7.423   174.68            173.61           +0.6   
ff_hot   0     M1A     9.468   180.56            177.82           +1.5   
ff_hot   0     M2A     10.013  190.54            185.63           +2.6   
ff_hot   0     M1B     10.013  190.54            185.63           +2.6   
ff_hot   0     M2B     9.468   180.56            177.82           +1.5   
ff_hot   0     M1C     4.865   92.28             90.61            +1.8   
ff_hot   0     M2C     4.865   92.28             90.61            +1.8   
ff_hot   8     M1A     12.439  232.14            228.39           +1.6   
ff_hot   8     M2A     13.382  247.30            241.32           +2.5   
ff_hot   8     M1B     13.382  247.30            241.32           +2.5   
ff_hot   8     M2B     12.439  232.14            228.39           +1.6   
ff_hot   8     M1C     6.446   118.93            117.03           +1.6   
ff_hot   8     M2C     6.446   118.93            117.03           +1.6   
ff_hot   15    M1A     14.985  272.04            270.07           +0.7   
ff_hot   15    M2A     16.345  292.96            287.95           +1.7   
ff_hot   15    M1B     16.345  292.96            287.95           +1.7   
ff_hot   15    M2B     14.985  272.04            270.07           +0.7   
ff_hot   15    M1C     7.818   139.76            138.98           +0.6   
ff_hot   15    M2C     7.818   139.76            138.98           +0.6   
=======  ====  ======  ======  ================  ===============  =======

Gm against frequency
--------------------

Small-signal Gm at tt and CODE 8, from the .ac run with the outputs held and from the model with the charges of each pair's source nodes and of the input devices' drains taken from the operating point.

============  =================  =================  ==============  ===============  ===============  ============
frequency Hz  |Gm| ngspice uA/V  phase ngspice deg  rise ngspice %  |Gm| model uA/V  phase model deg  rise model %
============  =================  =================  ==============  ===============  ===============  ============
1e+05         79.78              -0.0               +0.00           78.86            -0.0             +0.00       
1e+06         79.78              -0.1               +0.00           78.86            -0.1             +0.00       
3.16e+06      79.79              -0.4               +0.01           78.87            -0.4             +0.01       
1e+07         79.83              -1.3               +0.06           78.91            -1.4             +0.06       
2e+07         79.98              -2.7               +0.24           79.04            -2.7             +0.23       
3.16e+07      80.27              -4.2               +0.61           79.31            -4.3             +0.57       
1e+08         84.53              -13.2              +5.95           83.30            -13.3            +5.63       
============  =================  =================  ==============  ===============  ===============  ============

Fits
----

One unit of each size group, fitted at each level over a factor of two around it, at Vsb from -0.3 to 0.9 V.

=======  =======  =======  ========  ======  ===========  ======  ===============
corner   group    level    K uA/V^2  Vth0 V  gamma V^0.5  phiF V  body fit rms mV
=======  =======  =======  ========  ======  ===========  ======  ===============
tt       input    0.25 uA  73.12     0.3994  0.426        0.328   0.46           
tt       input    0.5 uA   140.7     0.4264  0.423        0.335   0.51           
tt       input    1 uA     264       0.4536  0.420        0.343   0.37           
tt       input    2 uA     480.8     0.4805  0.425        0.363   0.30           
tt       input    4 uA     829.8     0.5064  0.423        0.370   0.42           
tt       input    8 uA     1305      0.5306  0.418        0.370   0.27           
tt       input    16 uA    1826      0.5510  0.422        0.388   0.36           
tt       centre   0.25 uA  68.28     0.4266  0.432        0.353   0.47           
tt       centre   0.5 uA   127.2     0.4538  0.429        0.363   0.40           
tt       centre   1 uA     233.9     0.4810  0.427        0.373   0.33           
tt       centre   2 uA     404.2     0.5070  0.426        0.383   0.34           
tt       centre   4 uA     631.8     0.5310  0.424        0.388   0.26           
tt       centre   8 uA     875       0.5512  0.427        0.403   0.27           
tt       centre   16 uA    1055      0.5655  0.431        0.417   0.26           
tt       degen_a  2.5 uS   36.96     0.5298  0.425        0.380   0.34           
tt       degen_a  5 uS     53.46     0.5593  0.422        0.395   0.35           
tt       degen_a  10 uS    63.38     0.5794  0.426        0.435   0.30           
tt       degen_a  20 uS    60.06     0.5647  0.436        0.465   0.38           
tt       degen_a  40 uS    52.61     0.4923  0.381        0.360   0.18           
ss_cold  input    0.25 uA  109.6     0.4944  0.408        0.318   0.38           
ss_cold  input    0.5 uA   202.3     0.5155  0.407        0.325   0.40           
ss_cold  input    1 uA     368.1     0.5373  0.405        0.330   0.42           
ss_cold  input    2 uA     649.7     0.5589  0.409        0.343   0.46           
ss_cold  input    4 uA     1109      0.5805  0.407        0.343   0.41           
ss_cold  input    8 uA     1735      0.6007  0.406        0.343   0.39           
ss_cold  input    16 uA    2412      0.6179  0.410        0.353   0.37           
ss_cold  centre   0.25 uA  99.36     0.5164  0.413        0.340   0.41           
ss_cold  centre   0.5 uA   182.3     0.5381  0.412        0.345   0.47           
ss_cold  centre   1 uA     316.3     0.5601  0.416        0.360   0.38           
ss_cold  centre   2 uA     531.8     0.5818  0.413        0.358   0.36           
ss_cold  centre   4 uA     830.9     0.6020  0.414        0.360   0.36           
ss_cold  centre   8 uA     1143      0.6197  0.414        0.363   0.41           
ss_cold  centre   16 uA    1397      0.6331  0.413        0.363   0.34           
ss_cold  degen_a  2.5 uS   46.23     0.6071  0.402        0.353   0.45           
ss_cold  degen_a  5 uS     66.51     0.6307  0.400        0.358   0.41           
ss_cold  degen_a  10 uS    80.41     0.6491  0.399        0.365   0.43           
ss_cold  degen_a  20 uS    81.31     0.6501  0.397        0.360   0.44           
ss_cold  degen_a  40 uS    75.19     0.6189  0.367        0.323   0.38           
ss_hot   input    0.25 uA  53.38     0.3465  0.438        0.325   0.42           
ss_hot   input    0.5 uA   101.9     0.3785  0.431        0.328   0.51           
ss_hot   input    1 uA     194.1     0.4110  0.431        0.343   0.42           
ss_hot   input    2 uA     360.9     0.4432  0.430        0.358   0.30           
ss_hot   input    4 uA     638.2     0.4739  0.432        0.378   0.45           
ss_hot   input    8 uA     1027      0.5022  0.437        0.403   0.36           
ss_hot   input    16 uA    1460      0.5262  0.438        0.420   0.29           
ss_hot   centre   0.25 uA  51.49     0.3796  0.442        0.353   0.45           
ss_hot   centre   0.5 uA   95.79     0.4119  0.439        0.365   0.29           
ss_hot   centre   1 uA     176.9     0.4441  0.436        0.378   0.36           
ss_hot   centre   2 uA     313.7     0.4749  0.440        0.400   0.13           
ss_hot   centre   4 uA     501.9     0.5029  0.441        0.417   0.19           
ss_hot   centre   8 uA     705       0.5265  0.441        0.432   0.21           
ss_hot   centre   16 uA    851.9     0.5426  0.445        0.460   0.20           
ss_hot   degen_a  2.5 uS   29.23     0.5109  0.443        0.410   0.33           
ss_hot   degen_a  5 uS     40.87     0.5449  0.441        0.438   0.24           
ss_hot   degen_a  10 uS    45.13     0.5597  0.449        0.515   0.27           
ss_hot   degen_a  20 uS    39.65     0.5119  0.454        0.532   0.43           
ss_hot   degen_a  40 uS    33.31     0.3697  0.483        0.415   0.21           
ff_cold  input    0.25 uA  109.6     0.4628  0.409        0.323   0.37           
ff_cold  input    0.5 uA   202.5     0.4838  0.408        0.330   0.38           
ff_cold  input    1 uA     369.3     0.5055  0.404        0.328   0.32           
ff_cold  input    2 uA     654.2     0.5273  0.404        0.335   0.47           
ff_cold  input    4 uA     1122      0.5486  0.407        0.345   0.40           
ff_cold  input    8 uA     1749      0.5688  0.410        0.353   0.26           
ff_cold  input    16 uA    2446      0.5866  0.410        0.355   0.35           
ff_cold  centre   0.25 uA  99.07     0.4839  0.408        0.333   0.36           
ff_cold  centre   0.5 uA   178.4     0.5056  0.411        0.348   0.33           
ff_cold  centre   1 uA     318.1     0.5278  0.410        0.353   0.42           
ff_cold  centre   2 uA     537.5     0.5496  0.407        0.350   0.40           
ff_cold  centre   4 uA     837.5     0.5698  0.410        0.355   0.30           
ff_cold  centre   8 uA     1167      0.5875  0.412        0.360   0.32           
ff_cold  centre   16 uA    1439      0.6012  0.413        0.365   0.33           
ff_cold  degen_a  2.5 uS   49.96     0.5603  0.400        0.350   0.45           
ff_cold  degen_a  5 uS     74.78     0.5843  0.399        0.358   0.45           
ff_cold  degen_a  10 uS    95.24     0.6046  0.399        0.370   0.39           
ff_cold  degen_a  20 uS    99.53     0.6100  0.403        0.383   0.41           
ff_cold  degen_a  40 uS    92.92     0.5878  0.390        0.343   0.41           
ff_hot   input    0.25 uA  53.13     0.3137  0.443        0.335   0.42           
ff_hot   input    0.5 uA   101.6     0.3455  0.441        0.348   0.29           
ff_hot   input    1 uA     193.7     0.3780  0.437        0.358   0.28           
ff_hot   input    2 uA     361.8     0.4101  0.439        0.378   0.31           
ff_hot   input    4 uA     644       0.4415  0.435        0.383   0.27           
ff_hot   input    8 uA     1046      0.4703  0.431        0.390   0.27           
ff_hot   input    16 uA    1503      0.4944  0.435        0.415   0.18           
ff_hot   centre   0.25 uA  51.31     0.3460  0.445        0.360   0.31           
ff_hot   centre   0.5 uA   97.41     0.3782  0.438        0.363   0.28           
ff_hot   centre   1 uA     180.2     0.4106  0.434        0.373   0.25           
ff_hot   centre   2 uA     316.9     0.4415  0.440        0.400   0.13           
ff_hot   centre   4 uA     507.2     0.4697  0.442        0.420   0.16           
ff_hot   centre   8 uA     719.1     0.4937  0.443        0.438   0.28           
ff_hot   centre   16 uA    884.2     0.5105  0.445        0.460   0.21           
ff_hot   degen_a  2.5 uS   31.24     0.4612  0.454        0.420   0.28           
ff_hot   degen_a  5 uS     45.83     0.4969  0.452        0.445   0.24           
ff_hot   degen_a  10 uS    54.18     0.5202  0.460        0.518   0.22           
ff_hot   degen_a  20 uS    49.7      0.4932  0.490        0.627   0.38           
ff_hot   degen_a  40 uS    42.1      0.3815  0.590        0.800   1.52           
=======  =======  =======  ========  ======  ===========  ======  ===============
