* Wake flag logic around the receiver model

.include @MODEL

* supply
vdd vdd 0 1.2

* differential source, 1 kOhm a pin
* The tone runs from 0.5 to 12 us.
.param amp=@AMPLITUDE fsig=10meg ton=0.5u toff=12u
bsig sig 0 v = {amp}*sin(2*pi*{fsig}*(time-{ton}))*u(time-{ton})*u({toff}-time)
esp sp srccm sig 0 0.5
esn sn srccm sig 0 -0.5
vsrccm srccm 0 0.6
rsp sp inp 1k
rsn sn inn 1k

* receiver model
xrx inp inn cmp vdd 0 rxmodel

* clear
* low through power-up, for 0.2 us while the tone is on and for 2 us after the tone ends
vclr clr_n 0 dc 0 pwl(0 0 3u 0 3.01u 1.2 7u 1.2 7.01u 0 7.2u 0 7.21u 1.2
+ 12u 1.2 12.01u 0 14u 0 14.01u 1.2)

* flag logic in Icarus
.model tologic adc_bridge(in_low=0.4 in_high=0.8)
.model fromlogic dac_bridge(out_low=0 out_high=1.2 t_rise=1n t_fall=1n)
.model flaglogic d_cosim simulation="ivlng" sim_args=["@IMAGE"]
atologic [cmp clr_n] [cmp_d clr_n_d] tologic
aflag [cmp_d clr_n_d] [wake_d] flaglogic
afromlogic [wake_d] [wake] fromlogic
cwake wake 0 20f

.control
save wake cmp clr_n
tran 1n 18u 0 5n
@CHECKS
.endc
.end
