* Devrez receiver model

* Defaults are the fit that the model testbench made at tt, trim code 8, from block runs of
* the schematic cells and the extracted gyrator core (signoff sim signoff/devrez.toml model
* --corner tt). The post-amplifier's gain, fhp1, fhp2 and fpole come from a later run of the
* same command, after the amplifier went to two stages; that run picked trim code 9. Compile
* model/devrez.va with OpenVAF and load the result with osdi or pre_osdi.
.subckt rxmodel inp inn cmp vdd vss
+ rpin=2k cpole=0.89p ccouple=5p rbias=100k bias_ratio=0.64 cwire=10f
+ g1=319.448u g2=638.896u g3=293.892u g4=319.448u g5=638.896u g6=638.845u g6b=639.012u
+ g7=805.227u g8=805.216u gn1=16.0356u gn2=24.5348u gn3=10.2688u gn4=14.5696u
+ c1=10.2608p c2=10.2909p c3=5.2964p cp=175.082f cin3=42.8692f
+ gain=20.469 fhp1=1.89368meg fhp2=297.863k fpole=86.014meg
+ level=0.586395 slope=0.471273 knee=0.111684 curve=-0.0450715 vth_ratio=0.141019 dtau=171.592n
+ offset=-26.715u feedback=4.28917m sharpness=0.428917m ctau=48.6051n

.model rxinput devrez_input rpin={rpin} cpole={cpole} ccouple={ccouple} rbias={rbias}
+ bias_ratio={bias_ratio} cwire={cwire}
.model rxbiquad devrez_biquad g1={g1} g2={g2} g3={g3} g4={g4} g5={g5} g6={g6} g6b={g6b}
+ g7={g7} g8={g8} gn1={gn1} gn2={gn2} gn3={gn3} gn4={gn4} c1={c1} c2={c2} c3={c3} cp={cp}
+ cin3={cin3}
.model rxpostamp devrez_postamp gain={gain} fhp1={fhp1} fhp2={fhp2} fpole={fpole}
.model rxdetector devrez_detector level={level} slope={slope} knee={knee} curve={curve}
+ vth_ratio={vth_ratio} tau={dtau}
.model rxcomparator devrez_comparator offset={offset} feedback={feedback}
+ sharpness={sharpness} tau={ctau}

* receiver mode: in1 and in2 held, band-pass from node 1
ninput inp inn in3p in3n vdd vss rxinput
nbiquad vss vss vss vss in3p in3n out1p out1n out2p out2n vss rxbiquad
npostamp out1p out1n pap pan vss rxpostamp
ndetector pap pan det rep vdd vss rxdetector
ncomparator det rep cmp vdd vss rxcomparator
.ends rxmodel
