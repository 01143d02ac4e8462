* ==============================================================================
* labis_control.spice        macro control in sky130_fd_sc_hd cells
* ==============================================================================

.subckt labis_control VDD VSS VVSS CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 PWR0 PWR1 SLOW
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B PARK PARK_B SEL0 SEL1 SEL2 SEL3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 WEN DIN0 DIN1 DIN2 DIN3 SAE
+ HDR_EN FTR_EN EQ_EN SLOWH_EN SLOWF_EN HOLD_EN

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
xclock_reg_buf          CLK                                      VSS VSS VDD VDD clock_reg              sky130_fd_sc_hd__clkbuf_8
xclock_gate_buf         CLK                                      VSS VSS VDD VDD clock_gate             sky130_fd_sc_hd__clkbuf_2

* CLK_D trails CLK by about 0.55 ns, after the address registers and decode
xclock_delay1           clock_gate                               VSS VSS VDD VDD clock_delay1           sky130_fd_sc_hd__dlygate4sd3_1
xclock_delay2           clock_delay1                             VSS VSS VDD VDD clock_delayed          sky130_fd_sc_hd__dlymetal6s2s_1

* CLK_S sets sense enable at about 1.5 ns after CLK
xclock_sense1           clock_delayed                            VSS VSS VDD VDD clock_sense1           sky130_fd_sc_hd__dlygate4sd3_1
xclock_sense2           clock_sense1                             VSS VSS VDD VDD clock_sense2           sky130_fd_sc_hd__dlygate4sd1_1
xclock_sense3           clock_sense2                             VSS VSS VDD VDD clock_sense            sky130_fd_sc_hd__dlygate4sd1_1

* ------------------------------------------------------------------------------
* Input registers
* ------------------------------------------------------------------------------
xwe_reg                 clock_reg WE                             VSS VSS VDD VDD we_q                   sky130_fd_sc_hd__dfxtp_1
xaddress_reg0           clock_reg A0                             VSS VSS VDD VDD address0               sky130_fd_sc_hd__dfxtp_1
xaddress_reg1           clock_reg A1                             VSS VSS VDD VDD address1               sky130_fd_sc_hd__dfxtp_1
xaddress_reg2           clock_reg A2                             VSS VSS VDD VDD address2               sky130_fd_sc_hd__dfxtp_1
xaddress_reg3           clock_reg A3                             VSS VSS VDD VDD address3               sky130_fd_sc_hd__dfxtp_1
xaddress_reg4           clock_reg A4                             VSS VSS VDD VDD address4               sky130_fd_sc_hd__dfxtp_1
xaddress_reg5           clock_reg A5                             VSS VSS VDD VDD address5               sky130_fd_sc_hd__dfxtp_1
xdata_reg0              clock_reg D0                             VSS VSS VDD VDD DIN0                   sky130_fd_sc_hd__dfxtp_1
xdata_reg1              clock_reg D1                             VSS VSS VDD VDD DIN1                   sky130_fd_sc_hd__dfxtp_1
xdata_reg2              clock_reg D2                             VSS VSS VDD VDD DIN2                   sky130_fd_sc_hd__dfxtp_1
xdata_reg3              clock_reg D3                             VSS VSS VDD VDD DIN3                   sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------------------
* Power state
* ------------------------------------------------------------------------------
* requested state
xpwr0_inv               PWR0                                     VSS VSS VDD VDD pwr0_n                 sky130_fd_sc_hd__inv_1
xpwr1_inv               PWR1                                     VSS VSS VDD VDD pwr1_n                 sky130_fd_sc_hd__inv_1
xrequest_on             PWR1 pwr0_n                              VSS VSS VDD VDD request_on             sky130_fd_sc_hd__and2_1
xrequest_hold           PWR1 PWR0                                VSS VSS VDD VDD request_hold           sky130_fd_sc_hd__and2_1

* next state
xstay_on                request_on state_on                      VSS VSS VDD VDD stay_on                sky130_fd_sc_hd__and2_1
xnext_hold              state_on state_hold request_hold         VSS VSS VDD VDD next_hold              sky130_fd_sc_hd__o21a_1
xhigh_ready             pwr1_n off_low count5                    VSS VSS VDD VDD high_ready             sky130_fd_sc_hd__and3_1
xnext_high              state_high high_ready PWR0               VSS VSS VDD VDD next_high              sky130_fd_sc_hd__o21a_1
xnext_released          released CE stay_on                      VSS VSS VDD VDD next_released          sky130_fd_sc_hd__o21a_1
xnext_access            stay_on released CE                      VSS VSS VDD VDD next_access            sky130_fd_sc_hd__and3_1
xnext_from_high         state_high from_high state_on            VSS VSS VDD VDD next_from_high         sky130_fd_sc_hd__mux2_1
xnext_from_hold         state_hold from_hold state_on            VSS VSS VDD VDD next_from_hold         sky130_fd_sc_hd__mux2_1
xnext_ramp_slow         SLOW ramp_slow state_on                  VSS VSS VDD VDD next_ramp_slow         sky130_fd_sc_hd__mux2_1

* next rail targets
xnext_clear             request_on next_hold                     VSS VSS VDD VDD next_clear             sky130_fd_sc_hd__nor2_1
xnext_park              request_on next_released                 VSS VSS VDD VDD next_park              sky130_fd_sc_hd__nand2_1
xheader_fast            next_from_hold next_ramp_slow            VSS VSS VDD VDD header_fast            sky130_fd_sc_hd__nor2_1
xheader_on              next_released next_from_high header_fast VSS VSS VDD VDD header_on              sky130_fd_sc_hd__or3_1
xnext_header            next_high header_on request_on           VSS VSS VDD VDD next_header            sky130_fd_sc_hd__mux2_1
xnext_high_inv          next_high                                VSS VSS VDD VDD next_high_n            sky130_fd_sc_hd__inv_1
xfooter_fast            next_from_high next_ramp_slow            VSS VSS VDD VDD footer_fast            sky130_fd_sc_hd__nand2_1
xfooter_on              next_released footer_fast                VSS VSS VDD VDD footer_on              sky130_fd_sc_hd__or2_1
xnext_footer            next_high_n footer_on request_on         VSS VSS VDD VDD next_footer            sky130_fd_sc_hd__mux2_1
xslow_kind              next_from_hold next_ramp_slow            VSS VSS VDD VDD slow_kind              sky130_fd_sc_hd__or2_1
xnext_slow              next_released request_on slow_kind       VSS VSS VDD VDD next_slow              sky130_fd_sc_hd__and3b_1

* state registers
* Footer, clear and park are stored inverted, so that registers that power up
* at zero give off-low and both rails are held from the first instant.
xon_reg                 clock_reg request_on                     VSS VSS VDD VDD state_on               sky130_fd_sc_hd__dfxtp_1
xhold_reg               clock_reg next_hold                      VSS VSS VDD VDD state_hold             sky130_fd_sc_hd__dfxtp_1
xhigh_reg               clock_reg next_high                      VSS VSS VDD VDD state_high             sky130_fd_sc_hd__dfxtp_1
xreleased_reg           clock_reg next_released                  VSS VSS VDD VDD released               sky130_fd_sc_hd__dfxtp_1
xaccess_reg             clock_reg next_access                    VSS VSS VDD VDD access                 sky130_fd_sc_hd__dfxtp_1
xfrom_high_reg          clock_reg next_from_high                 VSS VSS VDD VDD from_high              sky130_fd_sc_hd__dfxtp_1
xfrom_hold_reg          clock_reg next_from_hold                 VSS VSS VDD VDD from_hold              sky130_fd_sc_hd__dfxtp_1
xramp_slow_reg          clock_reg next_ramp_slow                 VSS VSS VDD VDD ramp_slow              sky130_fd_sc_hd__dfxtp_1
xclear_store_inv        next_clear                               VSS VSS VDD VDD next_clear_n            sky130_fd_sc_hd__inv_1
xclear_reg              clock_reg next_clear_n                   VSS VSS VDD VDD clear_off target_clear  sky130_fd_sc_hd__dfxbp_1
xpark_store_inv         next_park                                VSS VSS VDD VDD next_park_n             sky130_fd_sc_hd__inv_1
xpark_reg               clock_reg next_park_n                    VSS VSS VDD VDD park_off target_park    sky130_fd_sc_hd__dfxbp_1
xheader_reg             clock_reg next_header                    VSS VSS VDD VDD target_header          sky130_fd_sc_hd__dfxtp_1
xfooter_store_inv       next_footer                              VSS VSS VDD VDD next_footer_n           sky130_fd_sc_hd__inv_1
xfooter_reg             clock_reg next_footer_n                  VSS VSS VDD VDD footer_off target_footer sky130_fd_sc_hd__dfxbp_1
xslow_reg               clock_reg next_slow                      VSS VSS VDD VDD target_slow            sky130_fd_sc_hd__dfxtp_1

xoff_low                state_on state_hold state_high           VSS VSS VDD VDD off_low                sky130_fd_sc_hd__nor3_1

* ------------------------------------------------------------------------------
* Clear counter
* ------------------------------------------------------------------------------
* Counts CLK edges in off-low and saturates at 32, so it settles from any power-up value.
xcount_enable           count5                                   VSS VSS VDD VDD carry0                 sky130_fd_sc_hd__inv_1
xcount_add0             count0 carry0                            VSS VSS VDD VDD carry1 sum0            sky130_fd_sc_hd__ha_1
xcount_add1             count1 carry1                            VSS VSS VDD VDD carry2 sum1            sky130_fd_sc_hd__ha_1
xcount_add2             count2 carry2                            VSS VSS VDD VDD carry3 sum2            sky130_fd_sc_hd__ha_1
xcount_add3             count3 carry3                            VSS VSS VDD VDD carry4 sum3            sky130_fd_sc_hd__ha_1
xcount_add4             count4 carry4                            VSS VSS VDD VDD carry5 sum4            sky130_fd_sc_hd__ha_1
xcount_hold5            count5 carry5                            VSS VSS VDD VDD sum5                   sky130_fd_sc_hd__or2_1
xcount_gate0            off_low sum0                             VSS VSS VDD VDD next_count0            sky130_fd_sc_hd__and2_1
xcount_gate1            off_low sum1                             VSS VSS VDD VDD next_count1            sky130_fd_sc_hd__and2_1
xcount_gate2            off_low sum2                             VSS VSS VDD VDD next_count2            sky130_fd_sc_hd__and2_1
xcount_gate3            off_low sum3                             VSS VSS VDD VDD next_count3            sky130_fd_sc_hd__and2_1
xcount_gate4            off_low sum4                             VSS VSS VDD VDD next_count4            sky130_fd_sc_hd__and2_1
xcount_gate5            off_low sum5                             VSS VSS VDD VDD next_count5            sky130_fd_sc_hd__and2_1
xcount_reg0             clock_reg next_count0                    VSS VSS VDD VDD count0                 sky130_fd_sc_hd__dfxtp_1
xcount_reg1             clock_reg next_count1                    VSS VSS VDD VDD count1                 sky130_fd_sc_hd__dfxtp_1
xcount_reg2             clock_reg next_count2                    VSS VSS VDD VDD count2                 sky130_fd_sc_hd__dfxtp_1
xcount_reg3             clock_reg next_count3                    VSS VSS VDD VDD count3                 sky130_fd_sc_hd__dfxtp_1
xcount_reg4             clock_reg next_count4                    VSS VSS VDD VDD count4                 sky130_fd_sc_hd__dfxtp_1
xcount_reg5             clock_reg next_count5                    VSS VSS VDD VDD count5                 sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------------------
* Step delays
* ------------------------------------------------------------------------------
* Each step is six dlygate4sd3 (about 2.4 ns at tt, 1.7 ns at ff), so every
* break-before-make gap clears 1 ns at the fast corner.
xclear_delay1_1         target_clear                             VSS VSS VDD VDD clear_d1_1             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay1_2         clear_d1_1                               VSS VSS VDD VDD clear_d1_2             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay1_3         clear_d1_2                               VSS VSS VDD VDD clear_d1_3             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay1_4         clear_d1_3                               VSS VSS VDD VDD clear_d1_4             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay1_5         clear_d1_4                               VSS VSS VDD VDD clear_d1_5             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay1_6         clear_d1_5                               VSS VSS VDD VDD clear_d1               sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay2_1         clear_d1                                 VSS VSS VDD VDD clear_d2_1             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay2_2         clear_d2_1                               VSS VSS VDD VDD clear_d2_2             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay2_3         clear_d2_2                               VSS VSS VDD VDD clear_d2_3             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay2_4         clear_d2_3                               VSS VSS VDD VDD clear_d2_4             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay2_5         clear_d2_4                               VSS VSS VDD VDD clear_d2_5             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay2_6         clear_d2_5                               VSS VSS VDD VDD clear_d2               sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay3_1         clear_d2                                 VSS VSS VDD VDD clear_d3_1             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay3_2         clear_d3_1                               VSS VSS VDD VDD clear_d3_2             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay3_3         clear_d3_2                               VSS VSS VDD VDD clear_d3_3             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay3_4         clear_d3_3                               VSS VSS VDD VDD clear_d3_4             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay3_5         clear_d3_4                               VSS VSS VDD VDD clear_d3_5             sky130_fd_sc_hd__dlygate4sd3_1
xclear_delay3_6         clear_d3_5                               VSS VSS VDD VDD clear_d3               sky130_fd_sc_hd__dlygate4sd3_1

xheader_delay1_1        target_header                            VSS VSS VDD VDD header_d1_1            sky130_fd_sc_hd__dlygate4sd3_1
xheader_delay1_2        header_d1_1                              VSS VSS VDD VDD header_d1_2            sky130_fd_sc_hd__dlygate4sd3_1
xheader_delay1_3        header_d1_2                              VSS VSS VDD VDD header_d1_3            sky130_fd_sc_hd__dlygate4sd3_1
xheader_delay1_4        header_d1_3                              VSS VSS VDD VDD header_d1_4            sky130_fd_sc_hd__dlygate4sd3_1
xheader_delay1_5        header_d1_4                              VSS VSS VDD VDD header_d1_5            sky130_fd_sc_hd__dlygate4sd3_1
xheader_delay1_6        header_d1_5                              VSS VSS VDD VDD header_d1              sky130_fd_sc_hd__dlygate4sd3_1
xheader_delay2_1        header_d1                                VSS VSS VDD VDD header_d2_1            sky130_fd_sc_hd__dlygate4sd3_1
xheader_delay2_2        header_d2_1                              VSS VSS VDD VDD header_d2_2            sky130_fd_sc_hd__dlygate4sd3_1
xheader_delay2_3        header_d2_2                              VSS VSS VDD VDD header_d2_3            sky130_fd_sc_hd__dlygate4sd3_1
xheader_delay2_4        header_d2_3                              VSS VSS VDD VDD header_d2_4            sky130_fd_sc_hd__dlygate4sd3_1
xheader_delay2_5        header_d2_4                              VSS VSS VDD VDD header_d2_5            sky130_fd_sc_hd__dlygate4sd3_1
xheader_delay2_6        header_d2_5                              VSS VSS VDD VDD header_d2              sky130_fd_sc_hd__dlygate4sd3_1

xfooter_delay1_1        target_footer                            VSS VSS VDD VDD footer_d1_1            sky130_fd_sc_hd__dlygate4sd3_1
xfooter_delay1_2        footer_d1_1                              VSS VSS VDD VDD footer_d1_2            sky130_fd_sc_hd__dlygate4sd3_1
xfooter_delay1_3        footer_d1_2                              VSS VSS VDD VDD footer_d1_3            sky130_fd_sc_hd__dlygate4sd3_1
xfooter_delay1_4        footer_d1_3                              VSS VSS VDD VDD footer_d1_4            sky130_fd_sc_hd__dlygate4sd3_1
xfooter_delay1_5        footer_d1_4                              VSS VSS VDD VDD footer_d1_5            sky130_fd_sc_hd__dlygate4sd3_1
xfooter_delay1_6        footer_d1_5                              VSS VSS VDD VDD footer_d1              sky130_fd_sc_hd__dlygate4sd3_1
xfooter_delay2_1        footer_d1                                VSS VSS VDD VDD footer_d2_1            sky130_fd_sc_hd__dlygate4sd3_1
xfooter_delay2_2        footer_d2_1                              VSS VSS VDD VDD footer_d2_2            sky130_fd_sc_hd__dlygate4sd3_1
xfooter_delay2_3        footer_d2_2                              VSS VSS VDD VDD footer_d2_3            sky130_fd_sc_hd__dlygate4sd3_1
xfooter_delay2_4        footer_d2_3                              VSS VSS VDD VDD footer_d2_4            sky130_fd_sc_hd__dlygate4sd3_1
xfooter_delay2_5        footer_d2_4                              VSS VSS VDD VDD footer_d2_5            sky130_fd_sc_hd__dlygate4sd3_1
xfooter_delay2_6        footer_d2_5                              VSS VSS VDD VDD footer_d2              sky130_fd_sc_hd__dlygate4sd3_1

xslow_delay1_1          target_slow                              VSS VSS VDD VDD slow_d1_1              sky130_fd_sc_hd__dlygate4sd3_1
xslow_delay1_2          slow_d1_1                                VSS VSS VDD VDD slow_d1_2              sky130_fd_sc_hd__dlygate4sd3_1
xslow_delay1_3          slow_d1_2                                VSS VSS VDD VDD slow_d1_3              sky130_fd_sc_hd__dlygate4sd3_1
xslow_delay1_4          slow_d1_3                                VSS VSS VDD VDD slow_d1_4              sky130_fd_sc_hd__dlygate4sd3_1
xslow_delay1_5          slow_d1_4                                VSS VSS VDD VDD slow_d1_5              sky130_fd_sc_hd__dlygate4sd3_1
xslow_delay1_6          slow_d1_5                                VSS VSS VDD VDD slow_d1                sky130_fd_sc_hd__dlygate4sd3_1
xslow_delay2_1          slow_d1                                  VSS VSS VDD VDD slow_d2_1              sky130_fd_sc_hd__dlygate4sd3_1
xslow_delay2_2          slow_d2_1                                VSS VSS VDD VDD slow_d2_2              sky130_fd_sc_hd__dlygate4sd3_1
xslow_delay2_3          slow_d2_2                                VSS VSS VDD VDD slow_d2_3              sky130_fd_sc_hd__dlygate4sd3_1
xslow_delay2_4          slow_d2_3                                VSS VSS VDD VDD slow_d2_4              sky130_fd_sc_hd__dlygate4sd3_1
xslow_delay2_5          slow_d2_4                                VSS VSS VDD VDD slow_d2_5              sky130_fd_sc_hd__dlygate4sd3_1
xslow_delay2_6          slow_d2_5                                VSS VSS VDD VDD slow_d2                sky130_fd_sc_hd__dlygate4sd3_1

xhold_delay1_1          state_hold                               VSS VSS VDD VDD hold_d1_1              sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay1_2          hold_d1_1                                VSS VSS VDD VDD hold_d1_2              sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay1_3          hold_d1_2                                VSS VSS VDD VDD hold_d1_3              sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay1_4          hold_d1_3                                VSS VSS VDD VDD hold_d1_4              sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay1_5          hold_d1_4                                VSS VSS VDD VDD hold_d1_5              sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay1_6          hold_d1_5                                VSS VSS VDD VDD hold_d1                sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay2_1          hold_d1                                  VSS VSS VDD VDD hold_d2_1              sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay2_2          hold_d2_1                                VSS VSS VDD VDD hold_d2_2              sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay2_3          hold_d2_2                                VSS VSS VDD VDD hold_d2_3              sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay2_4          hold_d2_3                                VSS VSS VDD VDD hold_d2_4              sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay2_5          hold_d2_4                                VSS VSS VDD VDD hold_d2_5              sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay2_6          hold_d2_5                                VSS VSS VDD VDD hold_d2                sky130_fd_sc_hd__dlygate4sd3_1

* ------------------------------------------------------------------------------
* Rail enables
* ------------------------------------------------------------------------------
xheader_enable          header_d1 header_d2                      VSS VSS VDD VDD HDR_EN                 sky130_fd_sc_hd__and2_1
xfooter_enable          target_footer footer_d2                  VSS VSS VDD VDD FTR_EN                 sky130_fd_sc_hd__and2_1
xequalize_enable        clear_d1 clear_d2                        VSS VSS VDD VDD EQ_EN                  sky130_fd_sc_hd__and2_1
xslow_on                target_slow slow_d2                      VSS VSS VDD VDD slow_on                sky130_fd_sc_hd__and2_1
xslow_header_enable     from_high slow_on                        VSS VSS VDD VDD SLOWH_EN               sky130_fd_sc_hd__and2b_1
xslow_footer_enable     from_high slow_on                        VSS VSS VDD VDD SLOWF_EN               sky130_fd_sc_hd__and2_1
xhold_enable            state_hold hold_d2                       VSS VSS VDD VDD HOLD_EN                sky130_fd_sc_hd__and2_1

* ------------------------------------------------------------------------------
* Bitline park and precharge
* ------------------------------------------------------------------------------
* PARK rises one short delay after the precharge gate goes high
xpark_delay             target_park                              VSS VSS VDD VDD park_delayed           sky130_fd_sc_hd__dlygate4sd1_1
xpark_gate              target_park park_delayed                 VSS VSS VDD VDD park_n                 sky130_fd_sc_hd__nand2_1
xpark_drive             park_n                                   VSS VSS VDD VDD PARK                   sky130_fd_sc_hd__inv_4
xpark_b_drive           park_n                                   VSS VSS VDD VDD PARK_B                 sky130_fd_sc_hd__buf_4

xprecharge_gate         clock_gate clock_delayed target_park     VSS VSS VDD VDD precharge_b            sky130_fd_sc_hd__or3_1
xprecharge_drive        precharge_b                              VSS VSS VDD VDD PCH_B                  sky130_fd_sc_hd__buf_8

* ------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------
xaccess_enable          clock_gate clock_delayed access          VSS VSS VDD VDD access_enable          sky130_fd_sc_hd__and3_4
xaddress_inv0           address0                                 VSS VSS VDD VDD address0_n             sky130_fd_sc_hd__inv_1
xaddress_inv1           address1                                 VSS VSS VDD VDD address1_n             sky130_fd_sc_hd__inv_1
xaddress_inv2           address2                                 VSS VSS VDD VDD address2_n             sky130_fd_sc_hd__inv_1
xaddress_inv3           address3                                 VSS VSS VDD VDD address3_n             sky130_fd_sc_hd__inv_1
xaddress_inv4           address4                                 VSS VSS VDD VDD address4_n             sky130_fd_sc_hd__inv_1
xaddress_inv5           address5                                 VSS VSS VDD VDD address5_n             sky130_fd_sc_hd__inv_1

xrow_high0              address5 address4                        VSS VSS VDD VDD row_high0              sky130_fd_sc_hd__nor2_1
xrow_high1              address5 address4_n                      VSS VSS VDD VDD row_high1              sky130_fd_sc_hd__nor2_1
xrow_high2              address5_n address4                      VSS VSS VDD VDD row_high2              sky130_fd_sc_hd__nor2_1
xrow_high3              address5_n address4_n                    VSS VSS VDD VDD row_high3              sky130_fd_sc_hd__nor2_1
xrow_low0               access_enable address3_n address2_n      VSS VSS VDD VDD row_low0               sky130_fd_sc_hd__and3_1
xrow_low1               access_enable address3_n address2        VSS VSS VDD VDD row_low1               sky130_fd_sc_hd__and3_1
xrow_low2               access_enable address3 address2_n        VSS VSS VDD VDD row_low2               sky130_fd_sc_hd__and3_1
xrow_low3               access_enable address3 address2          VSS VSS VDD VDD row_low3               sky130_fd_sc_hd__and3_1

xwordline_clear         target_clear clear_d3                    VSS VSS VDD VDD clear_on               sky130_fd_sc_hd__and2_1
xwordline_clear_drive   clear_on                                 VSS VSS VDD VDD wordline_clear         sky130_fd_sc_hd__buf_4

* wordline drivers, VGND on VVSS
xwordline_driver0       row_high0 row_low0 wordline_clear        VVSS VSS VDD VDD WL0                    sky130_fd_sc_hd__a21o_2
xwordline_driver1       row_high0 row_low1 wordline_clear        VVSS VSS VDD VDD WL1                    sky130_fd_sc_hd__a21o_2
xwordline_driver2       row_high0 row_low2 wordline_clear        VVSS VSS VDD VDD WL2                    sky130_fd_sc_hd__a21o_2
xwordline_driver3       row_high0 row_low3 wordline_clear        VVSS VSS VDD VDD WL3                    sky130_fd_sc_hd__a21o_2
xwordline_driver4       row_high1 row_low0 wordline_clear        VVSS VSS VDD VDD WL4                    sky130_fd_sc_hd__a21o_2
xwordline_driver5       row_high1 row_low1 wordline_clear        VVSS VSS VDD VDD WL5                    sky130_fd_sc_hd__a21o_2
xwordline_driver6       row_high1 row_low2 wordline_clear        VVSS VSS VDD VDD WL6                    sky130_fd_sc_hd__a21o_2
xwordline_driver7       row_high1 row_low3 wordline_clear        VVSS VSS VDD VDD WL7                    sky130_fd_sc_hd__a21o_2
xwordline_driver8       row_high2 row_low0 wordline_clear        VVSS VSS VDD VDD WL8                    sky130_fd_sc_hd__a21o_2
xwordline_driver9       row_high2 row_low1 wordline_clear        VVSS VSS VDD VDD WL9                    sky130_fd_sc_hd__a21o_2
xwordline_driver10      row_high2 row_low2 wordline_clear        VVSS VSS VDD VDD WL10                   sky130_fd_sc_hd__a21o_2
xwordline_driver11      row_high2 row_low3 wordline_clear        VVSS VSS VDD VDD WL11                   sky130_fd_sc_hd__a21o_2
xwordline_driver12      row_high3 row_low0 wordline_clear        VVSS VSS VDD VDD WL12                   sky130_fd_sc_hd__a21o_2
xwordline_driver13      row_high3 row_low1 wordline_clear        VVSS VSS VDD VDD WL13                   sky130_fd_sc_hd__a21o_2
xwordline_driver14      row_high3 row_low2 wordline_clear        VVSS VSS VDD VDD WL14                   sky130_fd_sc_hd__a21o_2
xwordline_driver15      row_high3 row_low3 wordline_clear        VVSS VSS VDD VDD WL15                   sky130_fd_sc_hd__a21o_2

* ------------------------------------------------------------------------------
* Wordline park gates
* ------------------------------------------------------------------------------
* A driver NMOS with its source on VVSS and body on VSS cannot pull its
* wordline down with a falling VVSS, so each wordline has a gate to VVSS.
xwordline_park_clear    target_clear clear_d2                    VSS VSS VDD VDD leave_clear            sky130_fd_sc_hd__nand2_1
xwordline_park_gate     target_park leave_clear                  VSS VSS VDD VDD wordline_park_n        sky130_fd_sc_hd__nand2_1
xwordline_park_drive    wordline_park_n                          VSS VSS VDD VDD wordline_park          sky130_fd_sc_hd__inv_4
xwordline_park_b_drive  wordline_park_n                          VSS VSS VDD VDD wordline_park_b        sky130_fd_sc_hd__buf_4

* W 0.5 each, about 2 kOhm on 18 fF of wordline
xwordline_park_n0   WL0  wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p0   WL0  wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n1   WL1  wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p1   WL1  wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n2   WL2  wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p2   WL2  wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n3   WL3  wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p3   WL3  wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n4   WL4  wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p4   WL4  wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n5   WL5  wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p5   WL5  wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n6   WL6  wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p6   WL6  wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n7   WL7  wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p7   WL7  wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n8   WL8  wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p8   WL8  wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n9   WL9  wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p9   WL9  wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n10  WL10 wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p10  WL10 wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n11  WL11 wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p11  WL11 wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n12  WL12 wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p12  WL12 wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n13  WL13 wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p13  WL13 wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n14  WL14 wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p14  WL14 wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_n15  WL15 wordline_park   VVSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xwordline_park_p15  WL15 wordline_park_b VVSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

* ------------------------------------------------------------------------------
* Column select, write and sense enables
* ------------------------------------------------------------------------------
xcolumn0                access_enable address1_n address0_n      VSS VSS VDD VDD column0_n              sky130_fd_sc_hd__nand3_1
xselect_drive0          column0_n                                VSS VSS VDD VDD SEL0                   sky130_fd_sc_hd__inv_2
xselect_b_drive0        column0_n                                VSS VSS VDD VDD SEL_B0                 sky130_fd_sc_hd__buf_2
xcolumn1                access_enable address1_n address0        VSS VSS VDD VDD column1_n              sky130_fd_sc_hd__nand3_1
xselect_drive1          column1_n                                VSS VSS VDD VDD SEL1                   sky130_fd_sc_hd__inv_2
xselect_b_drive1        column1_n                                VSS VSS VDD VDD SEL_B1                 sky130_fd_sc_hd__buf_2
xcolumn2                access_enable address1 address0_n        VSS VSS VDD VDD column2_n              sky130_fd_sc_hd__nand3_1
xselect_drive2          column2_n                                VSS VSS VDD VDD SEL2                   sky130_fd_sc_hd__inv_2
xselect_b_drive2        column2_n                                VSS VSS VDD VDD SEL_B2                 sky130_fd_sc_hd__buf_2
xcolumn3                access_enable address1 address0          VSS VSS VDD VDD column3_n              sky130_fd_sc_hd__nand3_1
xselect_drive3          column3_n                                VSS VSS VDD VDD SEL3                   sky130_fd_sc_hd__inv_2
xselect_b_drive3        column3_n                                VSS VSS VDD VDD SEL_B3                 sky130_fd_sc_hd__buf_2

xwrite_enable           access_enable we_q                       VSS VSS VDD VDD WEN                    sky130_fd_sc_hd__and2_2
xsense_gate             we_q clock_gate clock_sense access       VSS VSS VDD VDD sense_early            sky130_fd_sc_hd__and4b_1
xsense_drive            sense_early                              VSS VSS VDD VDD SAE                    sky130_fd_sc_hd__buf_4

.ends
