Predicted against simulated Gm
==============================

.. Written by laura report (laura/report.tcl) from the runs named below. Run it again rather than editing this file.

LAURA's model puts each input device on the square law, g_m = sqrt(2 I K), with its threshold at its own body-to-source voltage, and each degeneration device on the triode law with the bulk-charge factor on its Vds^2 term. It solves every pair at each Vid and sums pairs A, B and C. K, Vth0, gamma and phiF come from fits of drain current at a ladder of levels (current for an input device, conductance for a triode device), and each device takes the fit at its own level at Vid = 0. The model is fed the bias that the schematic's operating point gives: the tail currents, VC and the two well voltages. It is compared with the dc bench on the schematic of gm_cell.

Runs
----

Commit f564b9b with uncommitted changes, schematic netlists cells/gm_core.spice and cells/gm_cell.spice, 36 ngspice runs in build/prediction: one dc run with and one without the shift (the shifted-well inputs moved to VB_REF) at each corner and at codes 0, 8 and 15, one fit run a corner, and one .ac run at tt and CODE 8.

Gm and range
------------

The device gm error is the worst of the six input devices. The curve gap is the largest difference of the model's Gm(Vid) from the bench's over Vid within +-0.25 V, against the bench's Gm(0). Ranges are at +-5 % of each curve's own Gm(0).

=======  ====  =================  ==================  ================  =============  ===========  =================  ===============  =======================  =====================
corner   code  device gm error %  Gm(0) ngspice uA/V  Gm(0) model uA/V  Gm(0) error %  curve gap %  range ngspice Vpp  range model Vpp  range no shift, ngspice  range no shift, model
=======  ====  =================  ==================  ================  =============  ===========  =================  ===============  =======================  =====================
tt       0     +1.7 (M2A)         56.34               55.61             -1.3           -5.8         0.801              0.650            0.783                    0.648                
tt       8     +2.8 (M2A)         73.29               72.08             -1.7           -3.4         0.753              0.725            0.741                    0.722                
tt       15    +2.3 (M2A)         88.01               87.58             -0.5           -1.1         0.733              0.774            0.725                    0.770                
ss_cold  0     +0.8 (M1C)         60.05               58.75             -2.2           -5.5         0.670              0.550            0.646                    0.547                
ss_cold  8     +1.8 (M2A)         76.85               75.13             -2.2           -3.7         0.652              0.612            0.637                    0.609                
ss_cold  15    +1.8 (M2A)         91.43               89.75             -1.8           -2.5         0.660              0.657            0.652                    0.653                
ss_hot   0     +2.5 (M2A)         53.21               52.94             -0.5           -2.1         0.740              0.736            0.728                    0.732                
ss_hot   8     +4.0 (M2A)         69.10               68.14             -1.4           -1.5         0.694              0.819            0.684                    0.814                
ss_hot   15    +3.7 (M2A)         82.08               81.60             -0.6           -0.6         0.692              0.865            0.682                    0.861                
ff_cold  0     +0.4 (M2A)         63.23               62.42             -1.3           -8.4         0.768              0.530            0.745                    0.529                
ff_cold  8     +1.7 (M2A)         80.37               79.13             -1.5           -5.5         0.743              0.595            0.725                    0.593                
ff_cold  15    +1.4 (M2A)         95.54               94.03             -1.6           -3.9         0.728              0.642            0.716                    0.640                
ff_hot   0     +1.9 (M2A)         54.34               53.82             -1.0           -5.7         0.867              0.722            0.852                    0.719                
ff_hot   8     +2.8 (M2A)         71.13               70.03             -1.5           -3.0         0.788              0.806            0.778                    0.803                
ff_hot   15    +2.1 (M2A)         85.02               84.77             -0.3           -0.7         0.753              0.862            0.743                    0.857                
=======  ====  =================  ==================  ================  =============  ===========  =================  ===============  =======================  =====================

Device gm
---------

sqrt(2 I K) of each input device at its operating-point current, against ngspice's gm (all units of the device summed).

=======  ====  ======  ======  ================  ===============  =======
corner   code  device  I uA    sqrt(2 I K) uA/V  ngspice gm uA/V  error %
=======  ====  ======  ======  ================  ===============  =======
tt       0     M1A     7.943   174.38            173.17           +0.7   
tt       0     M2A     8.397   184.23            181.07           +1.7   
tt       0     M1B     8.397   184.23            181.07           +1.7   
tt       0     M2B     7.943   174.38            173.17           +0.7   
tt       0     M1C     4.080   88.27             87.86            +0.5   
tt       0     M2C     4.080   88.27             87.86            +0.5   
tt       8     M1A     10.444  226.68            222.27           +2.0   
tt       8     M2A     11.231  241.97            235.38           +2.8   
tt       8     M1B     11.231  241.97            235.38           +2.8   
tt       8     M2B     10.444  226.68            222.27           +2.0   
tt       8     M1C     5.410   115.47            113.39           +1.8   
tt       8     M2C     5.410   115.47            113.39           +1.8   
tt       15    M1A     12.578  267.03            262.57           +1.7   
tt       15    M2A     13.735  287.63            281.14           +2.3   
tt       15    M1B     13.735  287.63            281.14           +2.3   
tt       15    M2B     12.578  267.03            262.57           +1.7   
tt       15    M1C     6.565   136.67            134.62           +1.5   
tt       15    M2C     6.565   136.67            134.62           +1.5   
ss_cold  0     M1A     7.292   188.96            187.89           +0.6   
ss_cold  0     M2A     7.753   198.77            197.84           +0.5   
ss_cold  0     M1B     7.753   198.77            197.84           +0.5   
ss_cold  0     M2B     7.292   188.96            187.89           +0.6   
ss_cold  0     M1C     3.755   95.58             94.78            +0.8   
ss_cold  0     M2C     3.755   95.58             94.78            +0.8   
ss_cold  8     M1A     9.590   243.02            240.33           +1.1   
ss_cold  8     M2A     10.380  261.28            256.55           +1.8   
ss_cold  8     M1B     10.380  261.28            256.55           +1.8   
ss_cold  8     M2B     9.590   243.02            240.33           +1.1   
ss_cold  8     M1C     4.981   123.79            121.97           +1.5   
ss_cold  8     M2C     4.981   123.79            121.97           +1.5   
ss_cold  15    M1A     11.547  287.17            283.24           +1.4   
ss_cold  15    M2A     12.700  311.62            306.02           +1.8   
ss_cold  15    M1B     12.700  311.62            306.02           +1.8   
ss_cold  15    M2B     11.547  287.17            283.24           +1.4   
ss_cold  15    M1C     6.046   146.66            144.57           +1.4   
ss_cold  15    M2C     6.046   146.66            144.57           +1.4   
ss_hot   0     M1A     7.702   147.22            146.35           +0.6   
ss_hot   0     M2A     8.538   162.57            158.59           +2.5   
ss_hot   0     M1B     8.538   162.57            158.59           +2.5   
ss_hot   0     M2B     7.702   147.22            146.35           +0.6   
ss_hot   0     M1C     4.052   76.26             76.29            -0.0   
ss_hot   0     M2C     4.052   76.26             76.29            -0.0   
ss_hot   8     M1A     10.018  190.10            186.80           +1.8   
ss_hot   8     M2A     11.508  215.91            207.65           +4.0   
ss_hot   8     M1B     11.508  215.91            207.65           +4.0   
ss_hot   8     M2B     10.018  190.10            186.80           +1.8   
ss_hot   8     M1C     5.366   100.43            98.77            +1.7   
ss_hot   8     M2C     5.366   100.43            98.77            +1.7   
ss_hot   15    M1A     11.941  223.13            219.32           +1.7   
ss_hot   15    M2A     14.178  258.66            249.38           +3.7   
ss_hot   15    M1B     14.178  258.66            249.38           +3.7   
ss_hot   15    M2B     11.941  223.13            219.32           +1.7   
ss_hot   15    M1C     6.507   119.19            117.51           +1.4   
ss_hot   15    M2C     6.507   119.19            117.51           +1.4   
ff_cold  0     M1A     8.028   205.34            205.62           -0.1   
ff_cold  0     M2A     8.290   212.08            211.23           +0.4   
ff_cold  0     M1B     8.290   212.08            211.23           +0.4   
ff_cold  0     M2B     8.028   205.34            205.62           -0.1   
ff_cold  0     M1C     4.076   102.79            102.46           +0.3   
ff_cold  0     M2C     4.076   102.79            102.46           +0.3   
ff_cold  8     M1A     10.614  267.85            264.01           +1.5   
ff_cold  8     M2A     11.055  277.77            272.99           +1.7   
ff_cold  8     M1B     11.055  277.77            272.99           +1.7   
ff_cold  8     M2B     10.614  267.85            264.01           +1.5   
ff_cold  8     M1C     5.411   133.83            131.84           +1.5   
ff_cold  8     M2C     5.411   133.83            131.84           +1.5   
ff_cold  15    M1A     12.844  316.29            312.28           +1.3   
ff_cold  15    M2A     13.481  329.42            324.72           +1.4   
ff_cold  15    M1B     13.481  329.42            324.72           +1.4   
ff_cold  15    M2B     12.844  316.29            312.28           +1.3   
ff_cold  15    M1C     6.572   158.08            156.29           +1.1   
ff_cold  15    M2C     6.572   158.08            156.29           +1.1   
ff_hot   0     M1A     8.415   160.44            159.35           +0.7   
ff_hot   0     M2A     8.854   168.98            165.77           +1.9   
ff_hot   0     M1B     8.854   168.98            165.77           +1.9   
ff_hot   0     M2B     8.415   160.44            159.35           +0.7   
ff_hot   0     M1C     4.313   82.04             81.08            +1.2   
ff_hot   0     M2C     4.313   82.04             81.08            +1.2   
ff_hot   8     M1A     11.063  209.05            205.24           +1.9   
ff_hot   8     M2A     11.826  222.01            215.97           +2.8   
ff_hot   8     M1B     11.826  222.01            215.97           +2.8   
ff_hot   8     M2B     11.063  209.05            205.24           +1.9   
ff_hot   8     M1C     5.715   107.03            104.97           +2.0   
ff_hot   8     M2C     5.715   107.03            104.97           +2.0   
ff_hot   15    M1A     13.331  246.49            243.16           +1.4   
ff_hot   15    M2A     14.444  263.83            258.28           +2.1   
ff_hot   15    M1B     14.444  263.83            258.28           +2.1   
ff_hot   15    M2B     13.331  246.49            243.16           +1.4   
ff_hot   15    M1C     6.932   126.52            124.92           +1.3   
ff_hot   15    M2C     6.932   126.52            124.92           +1.3   
=======  ====  ======  ======  ================  ===============  =======

Gm against frequency
--------------------

Small-signal Gm at tt and CODE 8, from the .ac run with the outputs held and from the model with the charges of each pair's source nodes and of the input devices' drains taken from the operating point.

============  =================  =================  ==============  ===============  ===============  ============
frequency Hz  |Gm| ngspice uA/V  phase ngspice deg  rise ngspice %  |Gm| model uA/V  phase model deg  rise model %
============  =================  =================  ==============  ===============  ===============  ============
1e+05         73.28              -0.0               +0.00           72.08            -0.0             +0.00       
1e+06         73.29              -0.2               +0.00           72.08            -0.2             +0.00       
3.16e+06      73.29              -0.5               +0.01           72.09            -0.5             +0.01       
1e+07         73.34              -1.5               +0.07           72.13            -1.5             +0.07       
2e+07         73.49              -3.1               +0.28           72.28            -3.1             +0.27       
3.16e+07      73.81              -4.9               +0.71           72.57            -4.9             +0.68       
1e+08         78.36              -15.0              +6.93           76.88            -15.0            +6.65       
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
