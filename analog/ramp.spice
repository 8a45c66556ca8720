* ------------------------------------------------------------------------------
* ramp.spice: reference string, tap multiplexer and RAMP decoupling
* ------------------------------------------------------------------------------
.subckt ramp VREF VS VTH RAMP
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ VDD VSS

* ------------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------------
* The units are narrow to keep the string's capacitance low. A read draws
* about 1 fC per step from its tap, and a slow string lags behind it.
* VS is set for 5.2 uA above it, of which 0.2 uA feeds the packet replica,
* and 5 uA below it. VDD is not used.

* bottom, 58 kOhm: tap 0 at 0.29 V
* 0.69/19.41: 9.67 kOhm each
XRB1   VSS   B1    VSS sky130_fd_pr__res_high_po w=0.69 l=19.41
XRB2   B1    B2    VSS sky130_fd_pr__res_high_po w=0.69 l=19.41
XRB3   B2    B3    VSS sky130_fd_pr__res_high_po w=0.69 l=19.41
XRB4   B3    B4    VSS sky130_fd_pr__res_high_po w=0.69 l=19.41
XRB5   B4    B5    VSS sky130_fd_pr__res_high_po w=0.69 l=19.41
XRB6   B5    T0    VSS sky130_fd_pr__res_high_po w=0.69 l=19.41

* taps 0 to 207, 1.2 mV apart at 5 uA
* 2.85/0.85: 240 Ohm, about half of it head resistance
XRT1   T0    T1    VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT2   T1    T2    VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT3   T2    T3    VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT4   T3    T4    VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT5   T4    T5    VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT6   T5    T6    VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT7   T6    T7    VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT8   T7    T8    VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT9   T8    T9    VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT10  T9    T10   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT11  T10   T11   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT12  T11   T12   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT13  T12   T13   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT14  T13   T14   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT15  T14   T15   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT16  T15   T16   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT17  T16   T17   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT18  T17   T18   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT19  T18   T19   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT20  T19   T20   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT21  T20   T21   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT22  T21   T22   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT23  T22   T23   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT24  T23   T24   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT25  T24   T25   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT26  T25   T26   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT27  T26   T27   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT28  T27   T28   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT29  T28   T29   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT30  T29   T30   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT31  T30   T31   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT32  T31   T32   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT33  T32   T33   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT34  T33   T34   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT35  T34   T35   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT36  T35   T36   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT37  T36   T37   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT38  T37   T38   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT39  T38   T39   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT40  T39   T40   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT41  T40   T41   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT42  T41   T42   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT43  T42   T43   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT44  T43   T44   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT45  T44   T45   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT46  T45   T46   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT47  T46   T47   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT48  T47   T48   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT49  T48   T49   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT50  T49   T50   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT51  T50   T51   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT52  T51   T52   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT53  T52   T53   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT54  T53   T54   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT55  T54   T55   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT56  T55   T56   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT57  T56   T57   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT58  T57   T58   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT59  T58   T59   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT60  T59   T60   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT61  T60   T61   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT62  T61   T62   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT63  T62   T63   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT64  T63   T64   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT65  T64   T65   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT66  T65   T66   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT67  T66   T67   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT68  T67   T68   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT69  T68   T69   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT70  T69   T70   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT71  T70   T71   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT72  T71   T72   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT73  T72   T73   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT74  T73   T74   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT75  T74   T75   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT76  T75   T76   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT77  T76   T77   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT78  T77   T78   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT79  T78   T79   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT80  T79   T80   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT81  T80   T81   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT82  T81   T82   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT83  T82   T83   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT84  T83   T84   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT85  T84   T85   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT86  T85   T86   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT87  T86   T87   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT88  T87   T88   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT89  T88   T89   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT90  T89   T90   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT91  T90   T91   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT92  T91   T92   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT93  T92   T93   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT94  T93   T94   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT95  T94   T95   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT96  T95   T96   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT97  T96   T97   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT98  T97   T98   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT99  T98   T99   VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT100 T99   T100  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT101 T100  T101  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT102 T101  T102  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT103 T102  T103  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT104 T103  T104  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT105 T104  T105  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT106 T105  T106  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT107 T106  T107  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT108 T107  T108  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT109 T108  T109  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT110 T109  T110  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT111 T110  T111  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT112 T111  T112  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT113 T112  T113  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT114 T113  T114  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT115 T114  T115  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT116 T115  T116  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT117 T116  T117  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT118 T117  T118  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT119 T118  T119  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT120 T119  T120  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT121 T120  T121  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT122 T121  T122  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT123 T122  T123  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT124 T123  T124  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT125 T124  T125  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT126 T125  T126  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT127 T126  T127  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT128 T127  T128  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT129 T128  T129  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT130 T129  T130  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT131 T130  T131  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT132 T131  T132  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT133 T132  T133  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT134 T133  T134  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT135 T134  T135  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT136 T135  T136  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT137 T136  T137  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT138 T137  T138  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT139 T138  T139  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT140 T139  T140  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT141 T140  T141  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT142 T141  T142  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT143 T142  T143  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT144 T143  T144  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT145 T144  T145  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT146 T145  T146  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT147 T146  T147  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT148 T147  T148  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT149 T148  T149  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT150 T149  T150  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT151 T150  T151  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT152 T151  T152  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT153 T152  T153  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT154 T153  T154  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT155 T154  T155  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT156 T155  T156  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT157 T156  T157  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT158 T157  T158  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT159 T158  T159  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT160 T159  T160  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT161 T160  T161  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT162 T161  T162  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT163 T162  T163  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT164 T163  T164  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT165 T164  T165  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT166 T165  T166  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT167 T166  T167  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT168 T167  T168  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT169 T168  T169  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT170 T169  T170  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT171 T170  T171  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT172 T171  T172  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT173 T172  T173  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT174 T173  T174  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT175 T174  T175  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT176 T175  T176  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT177 T176  T177  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT178 T177  T178  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT179 T178  T179  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT180 T179  T180  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT181 T180  T181  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT182 T181  T182  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT183 T182  T183  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT184 T183  T184  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT185 T184  T185  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT186 T185  T186  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT187 T186  T187  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT188 T187  T188  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT189 T188  T189  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT190 T189  T190  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT191 T190  T191  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT192 T191  T192  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT193 T192  T193  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT194 T193  T194  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT195 T194  T195  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT196 T195  T196  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT197 T196  T197  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT198 T197  T198  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT199 T198  T199  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT200 T199  T200  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT201 T200  T201  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT202 T201  T202  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT203 T202  T203  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT204 T203  T204  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT205 T204  T205  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT206 T205  T206  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85
XRT207 T206  T207  VSS sky130_fd_pr__res_high_po w=2.85 l=0.85

* tap 207 to VS, 72.3 kOhm: VS at 0.90 V
* 0.69/18.08: 9.04 kOhm each
XRM1   T207  M1    VSS sky130_fd_pr__res_high_po w=0.69 l=18.08
XRM2   M1    M2    VSS sky130_fd_pr__res_high_po w=0.69 l=18.08
XRM3   M2    M3    VSS sky130_fd_pr__res_high_po w=0.69 l=18.08
XRM4   M3    M4    VSS sky130_fd_pr__res_high_po w=0.69 l=18.08
XRM5   M4    M5    VSS sky130_fd_pr__res_high_po w=0.69 l=18.08
XRM6   M5    M6    VSS sky130_fd_pr__res_high_po w=0.69 l=18.08
XRM7   M6    M7    VSS sky130_fd_pr__res_high_po w=0.69 l=18.08
XRM8   M7    VS    VSS sky130_fd_pr__res_high_po w=0.69 l=18.08

* VS to VREF, 57.7 kOhm at 5.2 uA
* 0.69/19.3: 9.62 kOhm each
XRU1   VS    U1    VSS sky130_fd_pr__res_high_po w=0.69 l=19.3
XRU2   U1    U2    VSS sky130_fd_pr__res_high_po w=0.69 l=19.3
XRU3   U2    U3    VSS sky130_fd_pr__res_high_po w=0.69 l=19.3
XRU4   U3    U4    VSS sky130_fd_pr__res_high_po w=0.69 l=19.3
XRU5   U4    U5    VSS sky130_fd_pr__res_high_po w=0.69 l=19.3
XRU6   U5    VREF  VSS sky130_fd_pr__res_high_po w=0.69 l=19.3

* VTH, tap 92 (0.40 V) through a filter
* The decoupling hangs off the string through 50 kOhm, which keeps the
* decision comparator's kickback off the taps that a read is using.
* 0.69/105: 50 kOhm, no DC current
XRV    T92   VTH   VSS sky130_fd_pr__res_high_po w=0.69 l=105
* 4 x 24 um x 23.6 um, as the integration capacitor: the decision comparator
* kicks VTH and INT alike, so its offset stays small
XVT1  VTH   VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=23.6
XVT2  VTH   VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=23.6
XVT3  VTH   VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=23.6
XVT4  VTH   VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=23.6

* ------------------------------------------------------------------------------
* Multiplexer
* ------------------------------------------------------------------------------
* fine switches, tap 16 c + f onto group line G_c, shared selects F_f
* 0.42/0.15: minimum, a few kOhm against the 44 kOhm of the string
XF0_0   T0    F0   G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_1   T1    F1   G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_2   T2    F2   G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_3   T3    F3   G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_4   T4    F4   G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_5   T5    F5   G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_6   T6    F6   G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_7   T7    F7   G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_8   T8    F8   G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_9   T9    F9   G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_10  T10   F10  G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_11  T11   F11  G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_12  T12   F12  G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_13  T13   F13  G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_14  T14   F14  G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF0_15  T15   F15  G0   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XF1_0   T16   F0   G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_1   T17   F1   G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_2   T18   F2   G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_3   T19   F3   G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_4   T20   F4   G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_5   T21   F5   G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_6   T22   F6   G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_7   T23   F7   G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_8   T24   F8   G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_9   T25   F9   G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_10  T26   F10  G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_11  T27   F11  G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_12  T28   F12  G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_13  T29   F13  G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_14  T30   F14  G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1_15  T31   F15  G1   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XF2_0   T32   F0   G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_1   T33   F1   G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_2   T34   F2   G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_3   T35   F3   G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_4   T36   F4   G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_5   T37   F5   G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_6   T38   F6   G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_7   T39   F7   G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_8   T40   F8   G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_9   T41   F9   G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_10  T42   F10  G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_11  T43   F11  G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_12  T44   F12  G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_13  T45   F13  G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_14  T46   F14  G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2_15  T47   F15  G2   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XF3_0   T48   F0   G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_1   T49   F1   G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_2   T50   F2   G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_3   T51   F3   G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_4   T52   F4   G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_5   T53   F5   G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_6   T54   F6   G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_7   T55   F7   G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_8   T56   F8   G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_9   T57   F9   G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_10  T58   F10  G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_11  T59   F11  G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_12  T60   F12  G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_13  T61   F13  G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_14  T62   F14  G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF3_15  T63   F15  G3   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XF4_0   T64   F0   G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_1   T65   F1   G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_2   T66   F2   G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_3   T67   F3   G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_4   T68   F4   G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_5   T69   F5   G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_6   T70   F6   G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_7   T71   F7   G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_8   T72   F8   G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_9   T73   F9   G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_10  T74   F10  G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_11  T75   F11  G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_12  T76   F12  G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_13  T77   F13  G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_14  T78   F14  G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF4_15  T79   F15  G4   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XF5_0   T80   F0   G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_1   T81   F1   G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_2   T82   F2   G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_3   T83   F3   G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_4   T84   F4   G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_5   T85   F5   G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_6   T86   F6   G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_7   T87   F7   G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_8   T88   F8   G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_9   T89   F9   G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_10  T90   F10  G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_11  T91   F11  G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_12  T92   F12  G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_13  T93   F13  G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_14  T94   F14  G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF5_15  T95   F15  G5   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XF6_0   T96   F0   G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_1   T97   F1   G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_2   T98   F2   G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_3   T99   F3   G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_4   T100  F4   G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_5   T101  F5   G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_6   T102  F6   G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_7   T103  F7   G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_8   T104  F8   G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_9   T105  F9   G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_10  T106  F10  G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_11  T107  F11  G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_12  T108  F12  G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_13  T109  F13  G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_14  T110  F14  G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF6_15  T111  F15  G6   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XF7_0   T112  F0   G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_1   T113  F1   G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_2   T114  F2   G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_3   T115  F3   G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_4   T116  F4   G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_5   T117  F5   G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_6   T118  F6   G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_7   T119  F7   G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_8   T120  F8   G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_9   T121  F9   G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_10  T122  F10  G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_11  T123  F11  G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_12  T124  F12  G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_13  T125  F13  G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_14  T126  F14  G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF7_15  T127  F15  G7   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XF8_0   T128  F0   G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_1   T129  F1   G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_2   T130  F2   G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_3   T131  F3   G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_4   T132  F4   G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_5   T133  F5   G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_6   T134  F6   G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_7   T135  F7   G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_8   T136  F8   G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_9   T137  F9   G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_10  T138  F10  G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_11  T139  F11  G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_12  T140  F12  G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_13  T141  F13  G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_14  T142  F14  G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF8_15  T143  F15  G8   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XF9_0   T144  F0   G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_1   T145  F1   G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_2   T146  F2   G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_3   T147  F3   G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_4   T148  F4   G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_5   T149  F5   G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_6   T150  F6   G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_7   T151  F7   G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_8   T152  F8   G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_9   T153  F9   G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_10  T154  F10  G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_11  T155  F11  G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_12  T156  F12  G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_13  T157  F13  G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_14  T158  F14  G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF9_15  T159  F15  G9   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XF10_0   T160  F0   G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_1   T161  F1   G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_2   T162  F2   G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_3   T163  F3   G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_4   T164  F4   G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_5   T165  F5   G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_6   T166  F6   G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_7   T167  F7   G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_8   T168  F8   G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_9   T169  F9   G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_10  T170  F10  G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_11  T171  F11  G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_12  T172  F12  G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_13  T173  F13  G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_14  T174  F14  G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF10_15  T175  F15  G10  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XF11_0   T176  F0   G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_1   T177  F1   G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_2   T178  F2   G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_3   T179  F3   G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_4   T180  F4   G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_5   T181  F5   G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_6   T182  F6   G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_7   T183  F7   G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_8   T184  F8   G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_9   T185  F9   G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_10  T186  F10  G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_11  T187  F11  G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_12  T188  F12  G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_13  T189  F13  G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_14  T190  F14  G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF11_15  T191  F15  G11  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XF12_0   T192  F0   G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_1   T193  F1   G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_2   T194  F2   G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_3   T195  F3   G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_4   T196  F4   G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_5   T197  F5   G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_6   T198  F6   G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_7   T199  F7   G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_8   T200  F8   G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_9   T201  F9   G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_10  T202  F10  G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_11  T203  F11  G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_12  T204  F12  G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_13  T205  F13  G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_14  T206  F14  G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF12_15  T207  F15  G12  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* coarse switches, G_c onto RAMP
* 1/0.15: lower on-resistance, one per group
XG0    G0    C0   RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1    G1    C1   RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2    G2    C2   RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3    G3    C3   RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4    G4    C4   RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5    G5    C5   RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6    G6    C6   RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG7    G7    C7   RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG8    G8    C8   RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG9    G9    C9   RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG10   G10   C10  RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG11   G11   C11  RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG12   G12   C12  RAMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAMP decoupling
* 2 x 14.6 um x 14.6 um, about 0.87 pF: kT/C of the read
XCR1  RAMP  VSS sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
XCR2  RAMP  VSS sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
.ends ramp
