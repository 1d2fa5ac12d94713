Device headroom
===============

Each table below lists the devices of one cell. An entry is the device's Vds (Vsd for a
pmos) less its Vdsat and less the signal allowance of the cell, in mV rounded down. Both
voltages come from the PSP model's operating point at the trimmed code: the trim search
finds the code at 1.2 V and 27 C, and the point's supply and temperature are then applied.
The operating point is reached by a DC sweep of the temperature from 27 C, because the
direct solution on ss at -40 C needs ngspice's transient fallback. The ss points take the
slow ends of rppd and MIM, and the ff points the fast ends, as the sign-off corners do.
Entries under 50 mV are in bold. A cascode that cannot keep 50 mV is judged by its
gain instead.

The figures come from the schematic of every cell, written by ``make headroom`` on commit
1ff6657. To change the devices, edit the list at the top of the headroom testbench and
run ``make headroom`` again.

Points
------

=======  ==========  ===============  =========  ================
Process  Supply (V)  Temperature (C)  Trim code  f0 (MHz)
=======  ==========  ===============  =========  ================
tt       1.2         27               8          9.87
ss       1.2         27               14         10.12
ff       1.2         27               3          10.17
tt       1.08        -40              8          9.74
tt       1.32        -40              8          10.29
tt       1.08        105              8          8.84
tt       1.32        105              8          9.62
ss       1.08        -40              14         none (fallback)
ss       1.32        -40              14         10.56 (fallback)
ss       1.08        105              14         none (fallback)
ss       1.32        105              14         9.76
ff       1.08        -40              3          10.08
ff       1.32        -40              3          10.62 (fallback)
ff       1.08        105              3          9.35
ff       1.32        105              3          9.91
=======  ==========  ===============  =========  ================

The f0 of a point marked fallback comes from an AC analysis whose own operating
point needed ngspice's transient fallback. The device tables do not use it.
An f0 of none means that the AC analysis at the point found no operating point
or no band-pass crossing from 3 to 30 MHz.

xbq.xg2
-------

Signal allowance 20 mV.

======  =======  =======  =======  ======  ======  =======  =======  ======  ======  ========  ======  =======  =======  =======  =======
Device  tt       ss       ff       tt      tt      tt       tt       ss      ss      ss        ss      ff       ff       ff       ff
        1.2 V    1.2 V    1.2 V    1.08 V  1.32 V  1.08 V   1.32 V   1.08 V  1.32 V  1.08 V    1.32 V  1.08 V   1.32 V   1.08 V   1.32 V
        27 C     27 C     27 C     -40 C   -40 C   105 C    105 C    -40 C   -40 C   105 C     105 C   -40 C    -40 C    105 C    105 C
======  =======  =======  =======  ======  ======  =======  =======  ======  ======  ========  ======  =======  =======  =======  =======
xtail   +101     **+20**  +166     +75     +210    **-43**  +95      **+6**  +139    **-126**  **-6**  +134     +270     **+35**  +171
xin1    +74      +72      +74      +83     +124    **+22**  +52      +82     +123    **+27**   +52     +83      +124     **+16**  +50
xcas1   **+29**  +77      **-16**  +88     +61     **-27**  **-42**  +136    +111    **+36**   **+1**  **+42**  **+15**  **-67**  **-84**
xload1  +135     +112     +151     +154    +231    **+37**  +103     +137    +212    **-13**   +75     +165     +244     +53      +123
xtune1  +196     +180     +212     +213    +302    +119     +167     +206    +284    +241      +157    +225     +314     +108     +186
xpbd    +368     +428     +312     +388    +392    +336     +341     +444    +448    +400      +407    +334     +338     +277     +281
xpbs    +343     +243     +425     +309    +536    +124     +348     +225    +451    **+3**    +222    +380     +609     +219     +445
======  =======  =======  =======  ======  ======  =======  =======  ======  ======  ========  ======  =======  =======  =======  =======

xbq.xgyr
--------

Signal allowance 20 mV.

======  =======  =======  =======  =======  ======  =======  =======  =======  ======  ========  =======  =======  =======  =======  =======
Device  tt       ss       ff       tt       tt      tt       tt       ss       ss      ss        ss       ff       ff       ff       ff
        1.2 V    1.2 V    1.2 V    1.08 V   1.32 V  1.08 V   1.32 V   1.08 V   1.32 V  1.08 V    1.32 V   1.08 V   1.32 V   1.08 V   1.32 V
        27 C     27 C     27 C     -40 C    -40 C   105 C    105 C    -40 C    -40 C   105 C     105 C    -40 C    -40 C    105 C    105 C
======  =======  =======  =======  =======  ======  =======  =======  =======  ======  ========  =======  =======  =======  =======  =======
xg6ta   +98      **+18**  +163     +72      +207    **-40**  +92      **+3**   +136    **-122**  **-5**   +132     +267     **+33**  +168
xg6a1   **+28**  **+21**  **+31**  **+49**  +88     **-49**  **-12**  **+45**  +84     **-60**   **-24**  +50      +90      **-44**  **-7**
xg6tb   +99      **+22**  +165     +74      +208    **-17**  +94      **+7**   +138    **-46**   **+7**   +133     +269     **+36**  +169
xg6b1   **+26**  **+16**  **+30**  **+47**  +87     **-76**  **-14**  **+41**  +82     **-173**  **-38**  **+49**  +89      **-47**  **-8**
xg6c1   +51      +103     **+4**   +105     +78     **+10**  **-10**  +155     +128    +56       **+42**  +59      **+31**  **-33**  **-57**
xg6l1   +134     +107     +150     +153     +231    **+26**  +97      +135     +212    **-3**    +60      +164     +243     **+44**  +121
xg6u1   +188     +162     +206     +206     +295    +71      +154     +189     +276    +70       +117     +218     +308     +90      +178
xg6pd   +368     +428     +312     +388     +392    +336     +341     +444     +448    +400      +407     +334     +338     +277     +281
xg6ps   +343     +243     +425     +309     +536    +124     +348     +225     +451    **+3**    +222     +380     +609     +219     +445
======  =======  =======  =======  =======  ======  =======  =======  =======  ======  ========  =======  =======  =======  =======  =======

xbq.xgyr.xg7
------------

Signal allowance 20 mV.

======  =======  =======  ======  =======  ======  ========  =======  =======  ======  ========  =======  ======  =======  =======  =======
Device  tt       ss       ff      tt       tt      tt        tt       ss       ss      ss        ss       ff      ff       ff       ff
        1.2 V    1.2 V    1.2 V   1.08 V   1.32 V  1.08 V    1.32 V   1.08 V   1.32 V  1.08 V    1.32 V   1.08 V  1.32 V   1.08 V   1.32 V
        27 C     27 C     27 C    -40 C    -40 C   105 C     105 C    -40 C    -40 C   105 C     105 C    -40 C   -40 C    105 C    105 C
======  =======  =======  ======  =======  ======  ========  =======  =======  ======  ========  =======  ======  =======  =======  =======
xtail   **+36**  **-49**  +107    **+18**  +150    **-103**  **+19**  **-54**  +75     **-174**  **-81**  +81     +215     **-31**  +101
xin1    +89      +90      +87     +101     +141    **+36**   +63      +103     +142    +57       +65      +98     +138     **+25**  +60
xcas1   **+43**  +97      **-4**  +98      +70     **+32**   **-20**  +149     +121    +187      **+46**  +52     **+24**  **-40**  **-67**
xload1  +133     +102     +150    +153     +231    **-12**   +95      +132     +211    **-162**  **+42**  +164    +243     **+39**  +119
xtune1  +199     +185     +215    +218     +306    +102      +164     +220     +290    +94       +149     +228    +317     +101     +187
xpbd    +368     +428     +312    +388     +392    +336      +341     +444     +448    +400      +407     +334    +338     +277     +281
xpbs    +343     +243     +425    +309     +536    +124      +348     +225     +451    **+3**    +222     +380    +609     +219     +445
======  =======  =======  ======  =======  ======  ========  =======  =======  ======  ========  =======  ======  =======  =======  =======

xbq.xcm2
--------

Signal allowance 20 mV.

=======  =======  ========  =======  =======  ======  ========  ========  ========  =======  ========  ========  =======  ======  ========  ========
Device   tt       ss        ff       tt       tt      tt        tt        ss        ss       ss        ss        ff       ff      ff        ff
         1.2 V    1.2 V     1.2 V    1.08 V   1.32 V  1.08 V    1.32 V    1.08 V    1.32 V   1.08 V    1.32 V    1.08 V   1.32 V  1.08 V    1.32 V
         27 C     27 C      27 C     -40 C    -40 C   105 C     105 C     -40 C     -40 C    105 C     105 C     -40 C    -40 C   105 C     105 C
=======  =======  ========  =======  =======  ======  ========  ========  ========  =======  ========  ========  =======  ======  ========  ========
xtp      **-93**  **-141**  **-35**  **-55**  +64     **-199**  **-160**  **-103**  **-23**  **-234**  **-210**  **+6**   +132    **-167**  **-113**
xsp1     +718     +759      +676     +692     +797    +619      +736      +732      +846     +642      +781      +649     +752    +581      +696
xsr1     +146     +108      +181     +165     +275    **+32**   +110      +144      +249     +390      +69       +190     +298    **+38**   +158
xitp     +146     +74       +203     +137     +271    **-19**   +116      +77       +210     **-101**  **+21**   +186     +321    +51       +185
xip1     +62      +127      **+49**  **+37**  +108    +184      +171      +57       +86      **-98**   +347      **+46**  +127    +160      +95
xir1     +61      **+26**   +88      +87      +181    **-74**   **+17**   +63       +156     **-105**  **-33**   +108     +202    **-40**   +53
xmi      +343     +402      +287     +363     +366    +312      +316      +418      +421     +369      +381      +310     +313    +253      +256
xmo      +342     +303      +325     +413     +439    +64       +166      +423      +490     +364      **+12**   +370     +387    +59       +215
xsource  +319     +434      +231     +304     +280    +386      +379      +379      +342     **-91**   +530      +238     +219    +336      +248
xmd      +335     +392      +276     +353     +352    +289      +307      +405      +409     +101      +364      +297     +295    +245      +245
=======  =======  ========  =======  =======  ======  ========  ========  ========  =======  ========  ========  =======  ======  ========  ========

xbias
-----

Signal allowance 0 mV.

======  =====  =====  =====  ======  ======  ======  ======  =======  ======  =======  ======  ======  ======  =======  =======
Device  tt     ss     ff     tt      tt      tt      tt      ss       ss      ss       ss      ff      ff      ff       ff
        1.2 V  1.2 V  1.2 V  1.08 V  1.32 V  1.08 V  1.32 V  1.08 V   1.32 V  1.08 V   1.32 V  1.08 V  1.32 V  1.08 V   1.32 V
        27 C   27 C   27 C   -40 C   -40 C   105 C   105 C   -40 C    -40 C   105 C    105 C   -40 C   -40 C   105 C    105 C
======  =====  =====  =====  ======  ======  ======  ======  =======  ======  =======  ======  ======  ======  =======  =======
xp1f    +511   +362   +618   +446    +684    +307    +544    +323     +560    +124     +356    +539    +778    +435     +672
xp2f    +349   +409   +292   +378    +378    +310    +311    +434     +435    +374     +375    +323    +324    +250     +250
xp3f    +640   +553   +707   +566    +804    +451    +688    +493     +731    +346     +581    +625    +864    +530     +768
xm1f    +162   +215   +112   +226    +225    +79     +78     +279     +278    +133     +131    +176    +176    **+29**  **+28**
xm2f    +161   +206   +119   +215    +226    +81     +95     +258     +272    +116     +140    +173    +182    **+41**  +52
xmcf    +215   +76    +336   +114    +346    +78     +308    **-11**  +219    **-76**  +147    +227    +460    +210     +441
xp4f    +323   +169   +454   +191    +429    +210    +447    +53      +289    **+39**  +272    +313    +552    +351     +589
xb1f    +241   +309   +180   +295    +296    +175    +175    +360     +361    +246     +248    +237    +237    +112     +112
xb2f    +171   +230   +119   +229    +230    +101    +101    +286     +287    +162     +164    +178    +179    **+47**  **+48**
xn_f    +178   +228   +134   +221    +221    +127    +128    +268     +269    +181     +182    +178    +178    +81      +81
======  =====  =====  =====  ======  ======  ======  ======  =======  ======  =======  ======  ======  ======  =======  =======
