# The .op of classab_amp at tt, 27 C, written by `jabsizer benches designs/classab_amp.toml
# --vcm-step 0.002 --run` on the cells of 78784d6, without the devices' inner nodes.

[node]
"vdd" = 1.8
"ibias" = 0.6814873430229185
"inn" = 0.9
"inp" = 0.9
"outn" = 0.9006114510403912
"outp" = 0.9006114510391221
"reset" = 1.0
"sn" = 0.9006114510404197
"sp" = 0.9006114510405058
"vcm" = 0.9
"x1.cm" = 0.9006114510391962
"x1.gn" = 0.7991839493724262
"x1.gp" = 0.7991839493724897
"x1.vctrl" = 0.7039461074720499
"x1.xcmfb.a1" = 1.0034712907037697
"x1.xcmfb.b1" = 1.0123689868833061
"x1.xcmfb.o2" = 0.7182992541681843
"x1.xcmfb.t1" = 0.25323457874602445
"x1.xcmfb.t2" = 0.3396345477565825
"x1.xcmfb.xrla.t1" = 1.7995687362533435
"x1.xcmfb.xrla.t2" = 1.0039025544504263
"x1.xcmfb.xrlb.t1" = 1.799573551942131
"x1.xcmfb.xrlb.t2" = 1.0127954349411752
"x1.xcmfb.xrsn.t1" = 0.9006114510403906
"x1.xcmfb.xrsn.t2" = 0.9006114510391966
"x1.xcmfb.xrsp.t1" = 0.9006114510391221
"x1.xcmfb.xrsp.t2" = 0.900611451039196
"x1.xcomp.xrzn.rb" = 0.9006114510403906
"x1.xcomp.xrzp.rb" = 0.9006114510391215
"x1.xcomp.zn" = 0.9006114510403906
"x1.xcomp.zp" = 0.9006114510391215
"x1.xin.g" = 1.223848412135013
"x1.xin.tail" = 0.24243926305713043
"x1.xin.xrca.t1" = 1.2238484121348634
"x1.xin.xrca.t2" = 1.223848412135013
"x1.xin.xrcb.t1" = 1.2238484121348125
"x1.xin.xrcb.t2" = 1.223848412135013
"x1.xlsn.s" = 0.43494249277664265
"x1.xlsn.xr.rb" = 0.4389676686658527
"x1.xlsp.s" = 0.4349424927766924
"x1.xlsp.xr.rb" = 0.4389676686659026
"x1.xn" = 1.2238484121348125
"x1.xp" = 1.2238484121348634
"x1.xstart.on" = 0.02010035163001122
"x1.xstart.xru.t1" = 1.7995451614753344
"x1.xstart.xru.t2" = 0.020555190154676956

# Currents in A: the supply's, and each device's drain current by its label
[current]
vdd = -0.00044269246388045635
"xlsp.xmp" = 2.3276828780615156e-05
"xlsn.xmp" = 2.327682878061519e-05
"xoutp.xmn" = 9.447874948253667e-05
"xoutn.xmn" = 9.4478749482486e-05
"xoutp.xmp" = 9.447874888307514e-05
"xoutn.xmp" = 9.447874888310855e-05
