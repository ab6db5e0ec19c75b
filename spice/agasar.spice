* agasar converter top level

.subckt agasar VINP VINN VREF VDDA VDDD VSS CLK RST_N TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID

* Clock buffer and comparator clock gate
* CLKC and the logic's capture clock both come from clk_buf.
xclkbuf clk_buf CLK VDDD VSS sg13g2_buf_4
xclkgate clkc clk_buf conv_a VDDD VSS sg13g2_and2_2

* Sampling switches
xswitchp VDDA VSS sample VINP VINN top_p boost_p bootswitch
xswitchn VDDA VSS sample VINN VINP top_n boost_n bootswitch

* Turn-off injection cancellation, boosted gate to the opposite top plate
xcrossp boost_p top_n cap_cmim w=2.4u l=2.4u
xcrossn boost_n top_p cap_cmim w=2.4u l=2.4u

* Capacitor arrays
xdacp top_p VSS botp1a botp1b botp2a botp2b botp3a botp3b botp4a botp4b botp5a botp5b
+ botp6a botp6b botp7a botp7b botp8a botp8b botp9a botp9b botp10 cdac
xdacn top_n VSS botn1a botn1b botn2a botn2b botn3a botn3b botn4a botn4b botn5a botn5b
+ botn6a botn6b botn7a botn7b botn8a botn8b botn9a botn9b botn10 cdac

* Bottom-plate drivers
xdriverp VREF VSS VDDA track boost_p top_p
+ cp1a cp1b cp2a cp2b cp3a cp3b cp4a cp4b cp5a cp5b cp6a cp6b cp7a cp7b cp8a cp8b cp9a cp9b cp10
+ botp1a botp1b botp2a botp2b botp3a botp3b botp4a botp4b botp5a botp5b
+ botp6a botp6b botp7a botp7b botp8a botp8b botp9a botp9b botp10 cdac_driver
xdrivern VREF VSS VDDA track boost_n top_n
+ cn1a cn1b cn2a cn2b cn3a cn3b cn4a cn4b cn5a cn5b cn6a cn6b cn7a cn7b cn8a cn8b cn9a cn9b cn10
+ botn1a botn1b botn2a botn2b botn3a botn3b botn4a botn4b botn5a botn5b
+ botn6a botn6b botn7a botn7b botn8a botn8b botn9a botn9b botn10 cdac_driver

* Reference decoupling
xdecap VREF VSS vref_decap

* Comparator and its output buffers
xcomparator VDDA VSS top_p top_n clkc
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimp6 trimp7 trimp8 trimp9 trimp10 trimp11 trimp12 trimp13 trimp14 trimp15
+ trimp16 trimp17 trimp18 trimp19 trimp20 trimp21 trimp22 trimp23 trimp24 trimp25 trimp26 trimp27 trimp28 trimp29 trimp30 trimp31
+ trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7 trimn8 trimn9 trimn10 trimn11 trimn12 trimn13 trimn14 trimn15
+ trimn16 trimn17 trimn18 trimn19 trimn20 trimn21 trimn22 trimn23 trimn24 trimn25 trimn26 trimn27 trimn28 trimn29 trimn30 trimn31
+ outp outn comparator
xbufp comp_p outp VDDD VSS sg13g2_buf_2
xbufn comp_n outn VDDD VSS sg13g2_buf_2

* Sampling and tracking buffers
xbufsample sample sample_a VDDD VSS sg13g2_buf_2
xbuftrack track track_a VDDD VSS sg13g2_buf_2

* DAC control inverters, P side
* A logic 1 puts the bottom plate at VREF, so each control is inverted once here
* and once more in the driver.
xinvp1a cp1a dacp0_a VDDD VSS sg13g2_inv_2
xinvp1b cp1b dacp1_a VDDD VSS sg13g2_inv_2
xinvp2a cp2a dacp2_a VDDD VSS sg13g2_inv_2
xinvp2b cp2b dacp3_a VDDD VSS sg13g2_inv_2
xinvp3a cp3a dacp4_a VDDD VSS sg13g2_inv_2
xinvp3b cp3b dacp5_a VDDD VSS sg13g2_inv_2
xinvp4a cp4a dacp6_a VDDD VSS sg13g2_inv_2
xinvp4b cp4b dacp7_a VDDD VSS sg13g2_inv_2
xinvp5a cp5a dacp8_a VDDD VSS sg13g2_inv_2
xinvp5b cp5b dacp9_a VDDD VSS sg13g2_inv_2
xinvp6a cp6a dacp10_a VDDD VSS sg13g2_inv_2
xinvp6b cp6b dacp11_a VDDD VSS sg13g2_inv_2
xinvp7a cp7a dacp12_a VDDD VSS sg13g2_inv_2
xinvp7b cp7b dacp13_a VDDD VSS sg13g2_inv_2
xinvp8a cp8a dacp14_a VDDD VSS sg13g2_inv_2
xinvp8b cp8b dacp15_a VDDD VSS sg13g2_inv_2
xinvp9a cp9a dacp16_a VDDD VSS sg13g2_inv_2
xinvp9b cp9b dacp17_a VDDD VSS sg13g2_inv_2
xinvp10 cp10 dacp18_a VDDD VSS sg13g2_inv_2

* DAC control inverters, N side
xinvn1a cn1a dacn0_a VDDD VSS sg13g2_inv_2
xinvn1b cn1b dacn1_a VDDD VSS sg13g2_inv_2
xinvn2a cn2a dacn2_a VDDD VSS sg13g2_inv_2
xinvn2b cn2b dacn3_a VDDD VSS sg13g2_inv_2
xinvn3a cn3a dacn4_a VDDD VSS sg13g2_inv_2
xinvn3b cn3b dacn5_a VDDD VSS sg13g2_inv_2
xinvn4a cn4a dacn6_a VDDD VSS sg13g2_inv_2
xinvn4b cn4b dacn7_a VDDD VSS sg13g2_inv_2
xinvn5a cn5a dacn8_a VDDD VSS sg13g2_inv_2
xinvn5b cn5b dacn9_a VDDD VSS sg13g2_inv_2
xinvn6a cn6a dacn10_a VDDD VSS sg13g2_inv_2
xinvn6b cn6b dacn11_a VDDD VSS sg13g2_inv_2
xinvn7a cn7a dacn12_a VDDD VSS sg13g2_inv_2
xinvn7b cn7b dacn13_a VDDD VSS sg13g2_inv_2
xinvn8a cn8a dacn14_a VDDD VSS sg13g2_inv_2
xinvn8b cn8b dacn15_a VDDD VSS sg13g2_inv_2
xinvn9a cn9a dacn16_a VDDD VSS sg13g2_inv_2
xinvn9b cn9b dacn17_a VDDD VSS sg13g2_inv_2
xinvn10 cn10 dacn18_a VDDD VSS sg13g2_inv_2

* SAR logic
* The bridges stand for the logic's own pins: inputs switch at mid-supply, and
* outputs leave one flop clock-to-output delay (dfrbp_1 at 23 fF, the kit's Liberty
* at the corner's supply) after the clock edge that reached the logic.
.param logic_delay = {vdd < 1.14 ? 0.45n : vdd > 1.26 ? 0.21n : 0.30n}
.param logic_edge = {vdd < 1.14 ? 90p : vdd > 1.26 ? 40p : 60p}

alogicin [TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 comp_n comp_p RST_N clk_buf]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d comp_n_d comp_p_d rst_n_d clk_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alogic [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d comp_n_d comp_p_d rst_n_d clk_d]
+ [valid_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+ dacn18_d dacn17_d dacn16_d dacn15_d dacn14_d dacn13_d dacn12_d dacn11_d dacn10_d
+ dacn9_d dacn8_d dacn7_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d
+ dacp18_d dacp17_d dacp16_d dacp15_d dacp14_d dacp13_d dacp12_d dacp11_d dacp10_d
+ dacp9_d dacp8_d dacp7_d dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d
+ conv_d track_d sample_d
+ trimp31_d trimp30_d trimp29_d trimp28_d trimp27_d trimp26_d trimp25_d trimp24_d trimp23_d trimp22_d trimp21_d trimp20_d trimp19_d trimp18_d trimp17_d trimp16_d
+ trimp15_d trimp14_d trimp13_d trimp12_d trimp11_d trimp10_d trimp9_d trimp8_d trimp7_d trimp6_d trimp5_d trimp4_d trimp3_d trimp2_d trimp1_d trimp0_d
+ trimn31_d trimn30_d trimn29_d trimn28_d trimn27_d trimn26_d trimn25_d trimn24_d trimn23_d trimn22_d trimn21_d trimn20_d trimn19_d trimn18_d trimn17_d trimn16_d
+ trimn15_d trimn14_d trimn13_d trimn12_d trimn11_d trimn10_d trimn9_d trimn8_d trimn7_d trimn6_d trimn5_d trimn4_d trimn3_d trimn2_d trimn1_d trimn0_d] sar_cosim
.model sar_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay={logic_delay}

alogicout [conv_d track_d sample_d
+ dacp0_d dacp1_d dacp2_d dacp3_d dacp4_d dacp5_d dacp6_d dacp7_d dacp8_d dacp9_d
+ dacp10_d dacp11_d dacp12_d dacp13_d dacp14_d dacp15_d dacp16_d dacp17_d dacp18_d
+ dacn0_d dacn1_d dacn2_d dacn3_d dacn4_d dacn5_d dacn6_d dacn7_d dacn8_d dacn9_d
+ dacn10_d dacn11_d dacn12_d dacn13_d dacn14_d dacn15_d dacn16_d dacn17_d dacn18_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d]
+ [conv_a track_a sample_a
+ dacp0_a dacp1_a dacp2_a dacp3_a dacp4_a dacp5_a dacp6_a dacp7_a dacp8_a dacp9_a
+ dacp10_a dacp11_a dacp12_a dacp13_a dacp14_a dacp15_a dacp16_a dacp17_a dacp18_a
+ dacn0_a dacn1_a dacn2_a dacn3_a dacn4_a dacn5_a dacn6_a dacn7_a dacn8_a dacn9_a
+ dacn10_a dacn11_a dacn12_a dacn13_a dacn14_a dacn15_a dacn16_a dacn17_a dacn18_a
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise={logic_edge} t_fall={logic_edge}

* Trim lines, static while the converter runs
* They reach the unit capacitors straight from the logic, one line a side.
alogictrim [trimp0_d trimp1_d trimp2_d trimp3_d trimp4_d trimp5_d trimp6_d trimp7_d trimp8_d trimp9_d trimp10_d trimp11_d trimp12_d trimp13_d trimp14_d trimp15_d
+ trimp16_d trimp17_d trimp18_d trimp19_d trimp20_d trimp21_d trimp22_d trimp23_d trimp24_d trimp25_d trimp26_d trimp27_d trimp28_d trimp29_d trimp30_d trimp31_d
+ trimn0_d trimn1_d trimn2_d trimn3_d trimn4_d trimn5_d trimn6_d trimn7_d trimn8_d trimn9_d trimn10_d trimn11_d trimn12_d trimn13_d trimn14_d trimn15_d
+ trimn16_d trimn17_d trimn18_d trimn19_d trimn20_d trimn21_d trimn22_d trimn23_d trimn24_d trimn25_d trimn26_d trimn27_d trimn28_d trimn29_d trimn30_d trimn31_d]
+ [trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 trimp6 trimp7 trimp8 trimp9 trimp10 trimp11 trimp12 trimp13 trimp14 trimp15
+ trimp16 trimp17 trimp18 trimp19 trimp20 trimp21 trimp22 trimp23 trimp24 trimp25 trimp26 trimp27 trimp28 trimp29 trimp30 trimp31
+ trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 trimn6 trimn7 trimn8 trimn9 trimn10 trimn11 trimn12 trimn13 trimn14 trimn15
+ trimn16 trimn17 trimn18 trimn19 trimn20 trimn21 trimn22 trimn23 trimn24 trimn25 trimn26 trimn27 trimn28 trimn29 trimn30 trimn31] logic_output

.ends agasar
