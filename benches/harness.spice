* nenreg whole-circuit testbench harness: sources, impedances and next-stage load

* supplies and bias
VDD vdd 0 {vdd}
VDDA vdda 0 {vdda}
IBIAS vdda ibias 20u

* clock through 50 ohm, sampling while high
VCLK clk_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
RCLK clk_s clk 50
RPD pd_s pd 100
RDEC3 dec3_s dec3 100
RDEC2 dec2_s dec2 100
RDEC1 dec1_s dec1 100
RDEC0 dec0_s dec0 100

* setpoints through 1 kohm
VSP vsetp_s 0 0.95
RSPC vsetp_s vsetp_c 1k
RSPD vsetp_s vsetp_d 1k
VSM vsetm_s 0 0.25
RSMC vsetm_s vsetm_c 1k
RSMD vsetm_s vsetm_d 1k
VSC vsetcm_s 0 0.6
RSC vsetcm_s vsetcm 1k

* input through 50 ohm, codes through 100 ohm
RVP vinp_s vinp 50
RVN vinn_s vinn 50
RDP dp_s dp 100
RDM dm_s dm 100

XDUT vdd vdda 0 clk pd dec3 dec2 dec1 dec0 vsetp_c vsetp_d vsetm_c vsetm_d vsetcm
+ ibias vinp vinn dp dm voutp voutn phi2e vrefp_c vrefm_c vrefp_d vrefm_d vcm nenreg

* next stage: 0.5 pF per side behind a switch on PHI2E
XNSP voutp phi2e nsp 0 sg13_lv_nmos w=4u l=0.13u
XNSN voutn phi2e nsn 0 sg13_lv_nmos w=4u l=0.13u
XNCP nsp 0 cap_cmim w=18.26u l=18.26u
XNCN nsn 0 cap_cmim w=18.26u l=18.26u
