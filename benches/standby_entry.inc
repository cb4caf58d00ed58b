* Standby entry at the macro pins

* bench buffer supply
VBEN vben 0 {vdd}

* standby entered by one rising clock with CE low, then the clock held low
VCK ckin 0 pwl(0 0 1u 0 1.0001u {vdd} 1.01u {vdd} 1.0101u 0)
VLO lo 0 0
VHI hi 0 {vdd}
XBCK clk  ckin vben 0 sg13g2_buf_1
XBCE ce   lo vben 0 sg13g2_buf_1
XBWE we   lo vben 0 sg13g2_buf_1
XBTM tmp  lo vben 0 sg13g2_buf_1
XBAL alo  lo vben 0 sg13g2_buf_1
XBDL dlo  lo vben 0 sg13g2_buf_1
XBDH dhi  hi vben 0 sg13g2_buf_1
