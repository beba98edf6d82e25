* =============================================================================
* th_top.spice    whole track-and-hold with its sequencer
* =============================================================================
*
* The sequencer runs as its RTL under d_cosim. Decks define the model seq_rtl, which names the
* compiled RTL (the product's reset length, or a shortened one for test-mode benches).

.include th_analog.spice

.subckt th_top vdda vss vddd vcm vinp vinn outp outn atp atn clk_s clk rst_n mode start
+ ts3 ts2 ts1 ts0 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0

* ----------------------------------------------------------------------------
* Logic inputs into the event domain
* ----------------------------------------------------------------------------
* One threshold at vddd/2 with no unknown band, so a 1 ns edge never reaches Icarus as x.
aseqin [clk rst_n clk_s mode start ts3 ts2 ts1 ts0 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0]
+ [dclk drst_n dclk_s dmode dstart dts3 dts2 dts1 dts0 dth9 dth8 dth7 dth6 dth5 dth4 dth3 dth2 dth1 dth0]
+ seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p

* ----------------------------------------------------------------------------
* Sequencer RTL
* ----------------------------------------------------------------------------
aseq [dclk drst_n dclk_s dmode dstart dts3 dts2 dts1 dts0 dth9 dth8 dth7 dth6 dth5 dth4 dth3 dth2 dth1 dth0]
+ [dtrk_n drst dtmx] seq_rtl

* ----------------------------------------------------------------------------
* Back to vddd levels, then kit cells at transistor level
* ----------------------------------------------------------------------------
aseqout [dtrk_n drst dtmx] [trk_n rst_l tmx_l] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p

* inv_2 restores trk from the active-low RTL output
xdrv_trk trk trk_n vddd vss sg13g2_inv_2
xdrv_rst rst rst_l vddd vss sg13g2_buf_2
xdrv_tmx tmx tmx_l vddd vss sg13g2_buf_2

* ----------------------------------------------------------------------------
* Analog
* ----------------------------------------------------------------------------
xana vdda vss vddd vcm vinp vinn outp outn atp atn trk rst tmx th_analog

.ends th_top
