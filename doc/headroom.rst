Device headroom
===============

Each table below lists the devices of one cell. An entry is the device's Vds (Vsd for a
pmos) less its Vdsat and less the signal allowance of the cell, in mV rounded down. Both
voltages come from the PSP model's operating point at the trimmed code: the trim search
finds the code at 1.2 V and 27 C, and the point's supply and temperature are then applied.
The operating point is reached by a DC sweep of the temperature from 27 C, because the
direct solution on ss at -40 C needs ngspice's transient fallback. Where the sweep's own
first point needs that fallback too, the points table says so. The ss points take the
slow ends of rppd and MIM, and the ff points the fast ends, as the sign-off corners do.
Entries under 50 mV are in bold. A cascode that cannot keep 50 mV is judged by its
gain instead.

The figures come from the schematic of every cell, written by ``make headroom`` on commit
a30cb13. To change the devices, edit the list at the top of the headroom testbench and
run ``make headroom`` again.

Points
------

=======  ==========  ===============  =========  ================  ==================
Process  Supply (V)  Temperature (C)  Trim code  f0 (MHz)          Operating point
=======  ==========  ===============  =========  ================  ==================
tt       1.2         27               9          10.08             direct
ss       1.2         27               14         10.00             transient fallback
ff       1.2         27               3          10.01             direct
tt       1.08        -40              9          9.92 (fallback)   direct
tt       1.32        -40              9          10.13             direct
tt       1.08        105              9          9.94              direct
tt       1.32        105              9          10.21             direct
ss       1.08        -40              14         9.83 (fallback)   transient fallback
ss       1.32        -40              14         10.08 (fallback)  transient fallback
ss       1.08        105              14         9.65              direct
ss       1.32        105              14         10.01             transient fallback
ff       1.08        -40              3          9.74 (fallback)   direct
ff       1.32        -40              3          9.91 (fallback)   direct
ff       1.08        105              3          10.06             direct
ff       1.32        105              3          10.27             direct
=======  ==========  ===============  =========  ================  ==================

The f0 of a point marked fallback comes from an AC analysis whose own operating
point needed ngspice's transient fallback. The device tables do not use it.

xbq.xg2
-------

Signal allowance 20 mV.

======  ======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======  ======  =======  =======
Device  tt      ss       ff       tt       tt       tt       tt       ss       ss       ss       ss       ff      ff      ff       ff
        1.2 V   1.2 V    1.2 V    1.08 V   1.32 V   1.08 V   1.32 V   1.08 V   1.32 V   1.08 V   1.32 V   1.08 V  1.32 V  1.08 V   1.32 V
        27 C    27 C     27 C     -40 C    -40 C    105 C    105 C    -40 C    -40 C    105 C    105 C    -40 C   -40 C   105 C    105 C
======  ======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======  ======  =======  =======
xtail   +62     **+26**  +101     **+36**  **+38**  +102     +108     **+7**   **+9**   +51      +56      +67     +69     +166     +173
xin1    **+1**  **-10**  **+13**  **-15**  **-8**   **+12**  **+27**  **-25**  **-18**  **-1**   **+12**  **-5**  **+2**  **+28**  **+46**
xcas1   +110    +178     **+45**  +195     +188     **+15**  **+1**   +260     +254     +83      +72      +131    +124    **-52**  **-70**
xload1  +346    +305     +386     +312     +549     +98      +329     +271     +507     +67      +296     +355    +592    +117     +348
xtune1  +348    +306     +389     +313     +553     +95      +331     +271     +511     +62      +297     +357    +597    +116     +351
xpbd    +305    +359     +249     +340     +340     +258     +259     +392     +392     +314     +315     +285    +285    +199     +201
xpbr1   +302    +268     +340     +275     +508     +61      +288     +241     +473     **+33**  +259     +315    +548    +83      +309
xpbs    +70     **+30**  +112     **+43**  +52      +99      +114     **+10**  **+20**  **+44**  +60      +77     +85     +165     +182
======  ======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======  ======  =======  =======

xbq.xgyr
--------

Signal allowance 20 mV.

======  ======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======  ======  ======  =======  =======
Device  tt      ss       ff       tt       tt       tt       tt       ss       ss       ss       ss      ff      ff      ff       ff
        1.2 V   1.2 V    1.2 V    1.08 V   1.32 V   1.08 V   1.32 V   1.08 V   1.32 V   1.08 V   1.32 V  1.08 V  1.32 V  1.08 V   1.32 V
        27 C    27 C     27 C     -40 C    -40 C    105 C    105 C    -40 C    -40 C    105 C    105 C   -40 C   -40 C   105 C    105 C
======  ======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======  ======  ======  =======  =======
xg6ta   +61     **+24**  +99      **+35**  **+37**  +101     +105     **+6**   **+7**   +50      +54     +66     +68     +165     +170
xg6a1   **-2**  **-13**  **+11**  **-18**  **-11**  **+9**   **+24**  **-28**  **-21**  **-5**   **+9**  **-8**  **+0**  **+25**  **+43**
xg6tb   +62     **+26**  +101     **+37**  **+38**  +104     +108     **+7**   **+9**   +55      +56     +67     +69     +167     +173
xg6b1   **-3**  **-15**  **+9**   **-19**  **-12**  **+6**   **+22**  **-29**  **-22**  **-11**  **+6**  **-9**  **-1**  **+23**  **+41**
xg6c1   +116    +185     +51      +200     +192     **+27**  **+10**  +265     +259     +100     +83     +136    +128    **-42**  **-62**
xg6l1   +318    +274     +361     +291     +528     +58      +291     +248     +484     **+19**  +254    +336    +573    +83      +314
xg6l3   +318    +274     +361     +291     +528     +58      +291     +248     +484     **+19**  +254    +336    +573    +82      +314
xg6u1   +319    +272     +365     +290     +533     **+48**  +292     +244     +487     **+3**   +252    +338    +580    +77      +317
xg6pda  +329    +383     +271     +359     +360     +286     +288     +411     +412     +343     +344    +304    +304    +227     +228
xg6rb1  +255    +217     +297     +236     +469     **+1**   +228     +200     +432     **-34**  +195    +279    +512    **+28**  +254
xg6psb  +69     **+29**  +110     **+42**  +51      +97      +112     **+9**   **+19**  **+43**  +58     +76     +85     +163     +180
======  ======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ======  ======  ======  =======  =======

xbq.xgyr.xg7
------------

Signal allowance 20 mV.

======  =======  =======  =======  =======  =======  =======  =======  =======  ======  =======  =======  ======  =======  =======  =======
Device  tt       ss       ff       tt       tt       tt       tt       ss       ss      ss       ss       ff      ff       ff       ff
        1.2 V    1.2 V    1.2 V    1.08 V   1.32 V   1.08 V   1.32 V   1.08 V   1.32 V  1.08 V   1.32 V   1.08 V  1.32 V   1.08 V   1.32 V
        27 C     27 C     27 C     -40 C    -40 C    105 C    105 C    -40 C    -40 C   105 C    105 C    -40 C   -40 C    105 C    105 C
======  =======  =======  =======  =======  =======  =======  =======  =======  ======  =======  =======  ======  =======  =======  =======
xtail   +53      **+15**  +92      **+26**  **+27**  +96      +100     **-4**   **-3**  **+46**  **+48**  +57     +59      +160     +166
xin1    **+10**  **+0**   **+21**  **-6**   **+1**   **+18**  **+34**  **-14**  **-7**  **+4**   **+21**  **+3**  **+11**  **+34**  +52
xcas1   +111     +179     **+45**  +195     +188     **+18**  **+2**   +261     +254    +92      +74      +132    +124     **-50**  **-69**
xload1  +345     +304     +385     +312     +549     +95      +328     +271     +507    +58      +294     +354    +592     +115     +347
xtune1  +347     +304     +388     +312     +552     +91      +330     +270     +510    +52      +294     +356    +596     +114     +350
xpbd    +305     +359     +249     +340     +340     +258     +259     +391     +392    +314     +315     +284    +285     +199     +200
xpbr1   +310     +277     +347     +284     +517     +66      +294     +251     +484    **+37**  +267     +322    +556     +88      +314
xpbs    +61      **+20**  +104     **+33**  **+42**  +93      +108     **-1**   **+8**  **+39**  +52      +68     +77      +160     +176
======  =======  =======  =======  =======  =======  =======  =======  =======  ======  =======  =======  ======  =======  =======  =======

xbq.xcm2
--------

Signal allowance 20 mV.

=======  =======  ======  =====  =======  =======  =======  =======  ======  ======  =======  ======  ======  ======  ======  ======
Device   tt       ss      ff     tt       tt       tt       tt       ss      ss      ss       ss      ff      ff      ff      ff
         1.2 V    1.2 V   1.2 V  1.08 V   1.32 V   1.08 V   1.32 V   1.08 V  1.32 V  1.08 V   1.32 V  1.08 V  1.32 V  1.08 V  1.32 V
         27 C     27 C    27 C   -40 C    -40 C    105 C    105 C    -40 C   -40 C   105 C    105 C   -40 C   -40 C   105 C   105 C
=======  =======  ======  =====  =======  =======  =======  =======  ======  ======  =======  ======  ======  ======  ======  ======
xtp      **+36**  **-3**  +77    **+31**  **+38**  **+34**  **+46**  **+1**  **+8**  **-22**  **-9**  +63     +70     +103    +115
xsp1     +263     +219    +311   +234     +468     **+23**  +250     +190    +424    **-13**  +212    +283    +518    +53     +281
xsr1     +293     +248    +342   +257     +497     **+49**  +288     +213    +453    **+8**   +248    +307    +547    +81     +318
xitp     +208     +182    +236   +164     +171     +265     +280     +143    +151    +223     +240    +184    +191    +316    +332
xip1     +196     +161    +236   +179     +396     **-23**  +174     +144    +358    **-42**  +147    +222    +442    **-4**  +197
xir1     +219     +176    +265   +198     +429     **-27**  +198     +155    +386    **-63**  +161    +246    +478    **+3**  +227
xmi      +296     +350    +239   +333     +333     +246     +247     +385    +385    +301     +303    +277    +278    +186    +187
xmo      +319     +365    +268   +351     +366     +241     +270     +396    +414    +281     +316    +301    +314    +193    +217
xsource  +300     +361    +238   +336     +323     +280     +258     +395    +379    +350     +322    +275    +264    +212    +193
xmd      +304     +359    +246   +339     +337     +261     +258     +392    +390    +318     +315    +283    +281    +200    +198
xmdd     +317     +371    +260   +349     +350     +272     +273     +401    +402    +327     +329    +293    +294    +213    +214
=======  =======  ======  =====  =======  =======  =======  =======  ======  ======  =======  ======  ======  ======  ======  ======

xbias
-----

Signal allowance 0 mV.

======  =======  =======  ========  =======  =======  ========  ========  =======  =======  ========  ========  =======  =======  ========  ========
Device  tt       ss       ff        tt       tt       tt        tt        ss       ss       ss        ss        ff       ff       ff        ff
        1.2 V    1.2 V    1.2 V     1.08 V   1.32 V   1.08 V    1.32 V    1.08 V   1.32 V   1.08 V    1.32 V    1.08 V   1.32 V   1.08 V    1.32 V
        27 C     27 C     27 C      -40 C    -40 C    105 C     105 C     -40 C    -40 C    105 C     105 C     -40 C    -40 C    105 C     105 C
======  =======  =======  ========  =======  =======  ========  ========  =======  =======  ========  ========  =======  =======  ========  ========
xp1f    +556     +444     +665      +475     +712     +380      +616      +378     +615     +247      +481      +570     +809     +509      +746
xp2f    +342     +397     +283      +372     +373     +298      +299      +425     +426     +356      +357      +317     +317     +236      +236
xp3f    +728     +662     +795      +626     +865     +582      +819      +567     +806     +507      +744      +687     +926     +657      +895
xm1f    +167     +223     +114      +232     +231     +85       +84       +287     +286     +142      +140      +180     +179     **+32**   **+31**
xm2f    +169     +216     +123      +224     +235     +87       +101      +271     +284     +132      +149      +179     +188     **+43**   +55
xmcf    +243     +124     +368      +129     +360     +129      +356      **+19**  +248     **+0**    +226      +246     +478     +264      +493
xp4f    +353     +218     +490      +204     +442     +267      +504      +78      +315     +120      +356      +332     +571     +414      +651
xb1f    +232     +297     +169      +292     +293     +159      +160      +354     +355     +227      +228      +231     +232     +93       +94
xb2f    +173     +232     +117      +236     +236     +97       +98       +293     +294     +158      +159      +181     +181     **+39**   **+40**
xn_f    +61      **+41**  +56       +56      +57      **+21**   **+22**   **+31**  **+32**  **+29**   **+30**   +78      +79      **-3**    **-2**
xnr_f   **-93**  **-22**  **-151**  **+11**  **+10**  **-216**  **-219**  +79      +78      **-146**  **-149**  **-54**  **-55**  **-289**  **-293**
xp5u    +337     +313     +359      +309     +547     +79       +312      +282     +520     +67       +301      +337     +575     +72       +305
xp6u    +313     +300     +324      +311     +540     **+33**   +247      +293     +522     **+34**   +250      +329     +558     **+15**   +224
xvsk    +104     +101     +106      +85      +94      +121      +135      +82      +91      +115      +129      +87      +95      +132      +147
xvsc    +421     +395     +450      +363     +597     +218      +448      +335     +568     +202      +431      +396     +631     +227      +456
xrep    +279     +325     +236      +318     +318     +235      +236      +365     +365     +280      +281      +273     +274     +197      +198
======  =======  =======  ========  =======  =======  ========  ========  =======  =======  ========  ========  =======  =======  ========  ========
