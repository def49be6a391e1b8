* DPWM linearity
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.sp
.include ../spice/iref.sp
.include ../spice/dpwm.sp

* Supply and reference
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 50m
cdecouple vdd 0 100n
vref vref_source 0 {vref}
rvref vref_source vref 50

* Power-down, released at 0.8 us
vpd pd_source 0 pwl(0 {vdd} 0.8u {vdd} 0.802u 0)
rpd pd_source pd 50

* Clock, rising edges at 0.5 us + k us
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1

* Ramp reference sequence
.include sequence.sp

* Select lines, held at code 9 through the ramp reference's settle, then one step per rising CLK edge from 20.5 us
* Each step comes 1 ns after the edge, as the controller's select register gives it. The corners are listed
* in full: repeated PWL sources put nearly equal breakpoints side by side and stopped the transient.
vcode0 code0_source 0 pwl(0 {vdd} 20.501u {vdd} 20.503u 0 21.501u 0 21.503u {vdd} 22.501u {vdd} 22.503u 0
+ 23.501u 0 23.503u {vdd} 24.501u {vdd} 24.503u 0 25.501u 0 25.503u {vdd} 26.501u {vdd} 26.503u 0 27.501u 0
+ 27.503u {vdd} 28.501u {vdd} 28.503u 0 29.501u 0 29.503u {vdd} 30.501u {vdd} 30.503u 0 31.501u 0 31.503u {vdd}
+ 32.501u {vdd} 32.503u 0 33.501u 0 33.503u {vdd} 34.501u {vdd} 34.503u 0 35.501u 0 35.503u {vdd} 36.501u {vdd}
+ 36.503u 0 37.501u 0 37.503u {vdd} 38.501u {vdd} 38.503u 0 39.501u 0 39.503u {vdd} 40.501u {vdd} 40.503u 0
+ 41.501u 0 41.503u {vdd} 42.501u {vdd} 42.503u 0 43.501u 0 43.503u {vdd} 44.501u {vdd} 44.503u 0 45.501u 0
+ 45.503u {vdd} 46.501u {vdd} 46.503u 0 47.501u 0 47.503u {vdd} 48.501u {vdd} 48.503u 0 49.501u 0 49.503u {vdd}
+ 50.501u {vdd} 50.503u 0 51.501u 0 51.503u {vdd} 52.501u {vdd} 52.503u 0 53.501u 0 53.503u {vdd} 54.501u {vdd}
+ 54.503u 0 55.501u 0 55.503u {vdd} 56.501u {vdd} 56.503u 0 57.501u 0 57.503u {vdd} 58.501u {vdd} 58.503u 0
+ 59.501u 0 59.503u {vdd} 60.501u {vdd} 60.503u 0 61.501u 0 61.503u {vdd} 62.501u {vdd} 62.503u 0 63.501u 0
+ 63.503u {vdd} 64.501u {vdd} 64.503u 0 65.501u 0 65.503u {vdd} 66.501u {vdd} 66.503u 0 67.501u 0 67.503u {vdd}
+ 68.501u {vdd} 68.503u 0 69.501u 0 69.503u {vdd} 70.501u {vdd} 70.503u 0 71.501u 0 71.503u {vdd} 72.501u {vdd}
+ 72.503u 0 73.501u 0 73.503u {vdd} 74.501u {vdd} 74.503u 0 75.501u 0 75.503u {vdd} 76.501u {vdd} 76.503u 0
+ 77.501u 0 77.503u {vdd} 78.501u {vdd} 78.503u 0 79.501u 0 79.503u {vdd} 80.501u {vdd} 80.503u 0 81.501u 0
+ 81.503u {vdd} 82.501u {vdd} 82.503u 0 83.501u 0 83.503u {vdd} 84.501u {vdd} 84.503u 0 85.501u 0 85.503u {vdd}
+ 86.501u {vdd} 86.503u 0 87.501u 0 87.503u {vdd} 88.501u {vdd} 88.503u 0 89.501u 0 89.503u {vdd} 90.501u {vdd}
+ 90.503u 0 91.501u 0 91.503u {vdd} 92.501u {vdd} 92.503u 0 93.501u 0 93.503u {vdd} 94.501u {vdd} 94.503u 0
+ 95.501u 0 95.503u {vdd} 96.501u {vdd} 96.503u 0 97.501u 0 97.503u {vdd} 98.501u {vdd} 98.503u 0 99.501u 0
+ 99.503u {vdd} 100.501u {vdd} 100.503u 0 101.501u 0 101.503u {vdd} 102.501u {vdd} 102.503u 0 103.501u 0
+ 103.503u {vdd} 104.501u {vdd} 104.503u 0 105.501u 0 105.503u {vdd} 106.501u {vdd} 106.503u 0 107.501u 0
+ 107.503u {vdd} 108.501u {vdd} 108.503u 0 109.501u 0 109.503u {vdd} 110.501u {vdd} 110.503u 0 111.501u 0
+ 111.503u {vdd} 112.501u {vdd} 112.503u 0 113.501u 0 113.503u {vdd} 114.501u {vdd} 114.503u 0 115.501u 0
+ 115.503u {vdd} 116.501u {vdd} 116.503u 0 117.501u 0 117.503u {vdd} 118.501u {vdd} 118.503u 0 119.501u 0
+ 119.503u {vdd} 120.501u {vdd} 120.503u 0 121.501u 0 121.503u {vdd} 122.501u {vdd} 122.503u 0 123.501u 0
+ 123.503u {vdd} 124.501u {vdd} 124.503u 0 125.501u 0 125.503u {vdd} 126.501u {vdd} 126.503u 0 127.501u 0
+ 127.503u {vdd} 128.501u {vdd} 128.503u 0 129.501u 0 129.503u {vdd} 130.501u {vdd} 130.503u 0 131.501u 0
+ 131.503u {vdd} 132.501u {vdd} 132.503u 0 133.501u 0 133.503u {vdd} 134.501u {vdd} 134.503u 0 135.501u 0
+ 135.503u {vdd} 136.501u {vdd} 136.503u 0 137.501u 0 137.503u {vdd} 138.501u {vdd} 138.503u 0 139.501u 0
+ 139.503u {vdd} 140.501u {vdd} 140.503u 0 141.501u 0 141.503u {vdd} 142.501u {vdd} 142.503u 0 143.501u 0
+ 143.503u {vdd} 144.501u {vdd} 144.503u 0 145.501u 0 145.503u {vdd} 146.501u {vdd} 146.503u 0 147.501u 0
+ 147.503u {vdd} 148.501u {vdd} 148.503u 0 149.501u 0 149.503u {vdd} 150.501u {vdd} 150.503u 0 151.501u 0
+ 151.503u {vdd} 152.501u {vdd} 152.503u 0 153.501u 0 153.503u {vdd} 154.501u {vdd} 154.503u 0 155.501u 0
+ 155.503u {vdd} 156.501u {vdd} 156.503u 0 157.501u 0 157.503u {vdd} 158.501u {vdd} 158.503u 0 159.501u 0
+ 159.503u {vdd} 160.501u {vdd} 160.503u 0 161.501u 0 161.503u {vdd} 162.501u {vdd} 162.503u 0 163.501u 0
+ 163.503u {vdd} 164.501u {vdd} 164.503u 0 165.501u 0 165.503u {vdd} 166.501u {vdd} 166.503u 0 167.501u 0
+ 167.503u {vdd} 168.501u {vdd} 168.503u 0 169.501u 0 169.503u {vdd} 170.501u {vdd} 170.503u 0 171.501u 0
+ 171.503u {vdd} 172.501u {vdd} 172.503u 0 173.501u 0 173.503u {vdd} 174.501u {vdd} 174.503u 0 175.501u 0
+ 175.503u {vdd} 176.501u {vdd} 176.503u 0 177.501u 0 177.503u {vdd} 178.501u {vdd} 178.503u 0 179.501u 0
+ 179.503u {vdd} 180.501u {vdd} 180.503u 0 181.501u 0 181.503u {vdd} 182.501u {vdd} 182.503u 0 183.501u 0
+ 183.503u {vdd} 184.501u {vdd} 184.503u 0 185.501u 0 185.503u {vdd} 186.501u {vdd} 186.503u 0 187.501u 0
+ 187.503u {vdd} 188.501u {vdd} 188.503u 0 189.501u 0 189.503u {vdd} 190.501u {vdd} 190.503u 0 191.501u 0
+ 191.503u {vdd} 192.501u {vdd} 192.503u 0 193.501u 0 193.503u {vdd} 194.501u {vdd} 194.503u 0 195.501u 0
+ 195.503u {vdd} 196.501u {vdd} 196.503u 0 197.501u 0 197.503u {vdd} 198.501u {vdd} 198.503u 0 199.501u 0
+ 199.503u {vdd} 200.501u {vdd} 200.503u 0 201.501u 0 201.503u {vdd} 202.501u {vdd} 202.503u 0 203.501u 0
+ 203.503u {vdd} 204.501u {vdd} 204.503u 0 205.501u 0 205.503u {vdd} 206.501u {vdd} 206.503u 0 207.501u 0
+ 207.503u {vdd} 208.501u {vdd} 208.503u 0 209.501u 0 209.503u {vdd} 210.501u {vdd} 210.503u 0 211.501u 0
+ 211.503u {vdd} 212.501u {vdd} 212.503u 0 213.501u 0 213.503u {vdd} 214.501u {vdd} 214.503u 0 215.501u 0
+ 215.503u {vdd} 216.501u {vdd} 216.503u 0 217.501u 0 217.503u {vdd} 218.501u {vdd} 218.503u 0 219.501u 0
+ 219.503u {vdd} 220.501u {vdd} 220.503u 0 221.501u 0 221.503u {vdd} 222.501u {vdd} 222.503u 0 223.501u 0
+ 223.503u {vdd} 224.501u {vdd} 224.503u 0 225.501u 0 225.503u {vdd} 226.501u {vdd} 226.503u 0 227.501u 0
+ 227.503u {vdd} 228.501u {vdd} 228.503u 0 229.501u 0 229.503u {vdd} 230.501u {vdd} 230.503u 0 231.501u 0
+ 231.503u {vdd} 232.501u {vdd} 232.503u 0 233.501u 0 233.503u {vdd} 234.501u {vdd} 234.503u 0 235.501u 0
+ 235.503u {vdd} 236.501u {vdd} 236.503u 0 237.501u 0 237.503u {vdd} 238.501u {vdd} 238.503u 0 239.501u 0
+ 239.503u {vdd} 240.501u {vdd} 240.503u 0 241.501u 0 241.503u {vdd} 242.501u {vdd} 242.503u 0 243.501u 0
+ 243.503u {vdd} 244.501u {vdd} 244.503u 0 245.501u 0 245.503u {vdd} 246.501u {vdd} 246.503u 0 247.501u 0
+ 247.503u {vdd} 248.501u {vdd} 248.503u 0 249.501u 0 249.503u {vdd} 250.501u {vdd} 250.503u 0 251.501u 0
+ 251.503u {vdd} 252.501u {vdd} 252.503u 0 253.501u 0 253.503u {vdd} 254.501u {vdd} 254.503u 0 255.501u 0
+ 255.503u {vdd} 256.501u {vdd} 256.503u 0)
vcode1 code1_source 0 pwl(0 0 20.501u 0 20.503u {vdd} 22.501u {vdd} 22.503u 0 24.501u 0 24.503u {vdd}
+ 26.501u {vdd} 26.503u 0 28.501u 0 28.503u {vdd} 30.501u {vdd} 30.503u 0 32.501u 0 32.503u {vdd} 34.501u {vdd}
+ 34.503u 0 36.501u 0 36.503u {vdd} 38.501u {vdd} 38.503u 0 40.501u 0 40.503u {vdd} 42.501u {vdd} 42.503u 0
+ 44.501u 0 44.503u {vdd} 46.501u {vdd} 46.503u 0 48.501u 0 48.503u {vdd} 50.501u {vdd} 50.503u 0 52.501u 0
+ 52.503u {vdd} 54.501u {vdd} 54.503u 0 56.501u 0 56.503u {vdd} 58.501u {vdd} 58.503u 0 60.501u 0 60.503u {vdd}
+ 62.501u {vdd} 62.503u 0 64.501u 0 64.503u {vdd} 66.501u {vdd} 66.503u 0 68.501u 0 68.503u {vdd} 70.501u {vdd}
+ 70.503u 0 72.501u 0 72.503u {vdd} 74.501u {vdd} 74.503u 0 76.501u 0 76.503u {vdd} 78.501u {vdd} 78.503u 0
+ 80.501u 0 80.503u {vdd} 82.501u {vdd} 82.503u 0 84.501u 0 84.503u {vdd} 86.501u {vdd} 86.503u 0 88.501u 0
+ 88.503u {vdd} 90.501u {vdd} 90.503u 0 92.501u 0 92.503u {vdd} 94.501u {vdd} 94.503u 0 96.501u 0 96.503u {vdd}
+ 98.501u {vdd} 98.503u 0 100.501u 0 100.503u {vdd} 102.501u {vdd} 102.503u 0 104.501u 0 104.503u {vdd}
+ 106.501u {vdd} 106.503u 0 108.501u 0 108.503u {vdd} 110.501u {vdd} 110.503u 0 112.501u 0 112.503u {vdd}
+ 114.501u {vdd} 114.503u 0 116.501u 0 116.503u {vdd} 118.501u {vdd} 118.503u 0 120.501u 0 120.503u {vdd}
+ 122.501u {vdd} 122.503u 0 124.501u 0 124.503u {vdd} 126.501u {vdd} 126.503u 0 128.501u 0 128.503u {vdd}
+ 130.501u {vdd} 130.503u 0 132.501u 0 132.503u {vdd} 134.501u {vdd} 134.503u 0 136.501u 0 136.503u {vdd}
+ 138.501u {vdd} 138.503u 0 140.501u 0 140.503u {vdd} 142.501u {vdd} 142.503u 0 144.501u 0 144.503u {vdd}
+ 146.501u {vdd} 146.503u 0 148.501u 0 148.503u {vdd} 150.501u {vdd} 150.503u 0 152.501u 0 152.503u {vdd}
+ 154.501u {vdd} 154.503u 0 156.501u 0 156.503u {vdd} 158.501u {vdd} 158.503u 0 160.501u 0 160.503u {vdd}
+ 162.501u {vdd} 162.503u 0 164.501u 0 164.503u {vdd} 166.501u {vdd} 166.503u 0 168.501u 0 168.503u {vdd}
+ 170.501u {vdd} 170.503u 0 172.501u 0 172.503u {vdd} 174.501u {vdd} 174.503u 0 176.501u 0 176.503u {vdd}
+ 178.501u {vdd} 178.503u 0 180.501u 0 180.503u {vdd} 182.501u {vdd} 182.503u 0 184.501u 0 184.503u {vdd}
+ 186.501u {vdd} 186.503u 0 188.501u 0 188.503u {vdd} 190.501u {vdd} 190.503u 0 192.501u 0 192.503u {vdd}
+ 194.501u {vdd} 194.503u 0 196.501u 0 196.503u {vdd} 198.501u {vdd} 198.503u 0 200.501u 0 200.503u {vdd}
+ 202.501u {vdd} 202.503u 0 204.501u 0 204.503u {vdd} 206.501u {vdd} 206.503u 0 208.501u 0 208.503u {vdd}
+ 210.501u {vdd} 210.503u 0 212.501u 0 212.503u {vdd} 214.501u {vdd} 214.503u 0 216.501u 0 216.503u {vdd}
+ 218.501u {vdd} 218.503u 0 220.501u 0 220.503u {vdd} 222.501u {vdd} 222.503u 0 224.501u 0 224.503u {vdd}
+ 226.501u {vdd} 226.503u 0 228.501u 0 228.503u {vdd} 230.501u {vdd} 230.503u 0 232.501u 0 232.503u {vdd}
+ 234.501u {vdd} 234.503u 0 236.501u 0 236.503u {vdd} 238.501u {vdd} 238.503u 0 240.501u 0 240.503u {vdd}
+ 242.501u {vdd} 242.503u 0 244.501u 0 244.503u {vdd} 246.501u {vdd} 246.503u 0 248.501u 0 248.503u {vdd}
+ 250.501u {vdd} 250.503u 0 252.501u 0 252.503u {vdd} 254.501u {vdd} 254.503u 0 256.501u 0 256.503u {vdd})
vcode2 code2_source 0 pwl(0 0 22.501u 0 22.503u {vdd} 26.501u {vdd} 26.503u 0 30.501u 0 30.503u {vdd}
+ 34.501u {vdd} 34.503u 0 38.501u 0 38.503u {vdd} 42.501u {vdd} 42.503u 0 46.501u 0 46.503u {vdd} 50.501u {vdd}
+ 50.503u 0 54.501u 0 54.503u {vdd} 58.501u {vdd} 58.503u 0 62.501u 0 62.503u {vdd} 66.501u {vdd} 66.503u 0
+ 70.501u 0 70.503u {vdd} 74.501u {vdd} 74.503u 0 78.501u 0 78.503u {vdd} 82.501u {vdd} 82.503u 0 86.501u 0
+ 86.503u {vdd} 90.501u {vdd} 90.503u 0 94.501u 0 94.503u {vdd} 98.501u {vdd} 98.503u 0 102.501u 0
+ 102.503u {vdd} 106.501u {vdd} 106.503u 0 110.501u 0 110.503u {vdd} 114.501u {vdd} 114.503u 0 118.501u 0
+ 118.503u {vdd} 122.501u {vdd} 122.503u 0 126.501u 0 126.503u {vdd} 130.501u {vdd} 130.503u 0 134.501u 0
+ 134.503u {vdd} 138.501u {vdd} 138.503u 0 142.501u 0 142.503u {vdd} 146.501u {vdd} 146.503u 0 150.501u 0
+ 150.503u {vdd} 154.501u {vdd} 154.503u 0 158.501u 0 158.503u {vdd} 162.501u {vdd} 162.503u 0 166.501u 0
+ 166.503u {vdd} 170.501u {vdd} 170.503u 0 174.501u 0 174.503u {vdd} 178.501u {vdd} 178.503u 0 182.501u 0
+ 182.503u {vdd} 186.501u {vdd} 186.503u 0 190.501u 0 190.503u {vdd} 194.501u {vdd} 194.503u 0 198.501u 0
+ 198.503u {vdd} 202.501u {vdd} 202.503u 0 206.501u 0 206.503u {vdd} 210.501u {vdd} 210.503u 0 214.501u 0
+ 214.503u {vdd} 218.501u {vdd} 218.503u 0 222.501u 0 222.503u {vdd} 226.501u {vdd} 226.503u 0 230.501u 0
+ 230.503u {vdd} 234.501u {vdd} 234.503u 0 238.501u 0 238.503u {vdd} 242.501u {vdd} 242.503u 0 246.501u 0
+ 246.503u {vdd} 250.501u {vdd} 250.503u 0 254.501u 0 254.503u {vdd})
vcode3 code3_source 0 pwl(0 {vdd} 26.501u {vdd} 26.503u 0 34.501u 0 34.503u {vdd} 42.501u {vdd} 42.503u 0
+ 50.501u 0 50.503u {vdd} 58.501u {vdd} 58.503u 0 66.501u 0 66.503u {vdd} 74.501u {vdd} 74.503u 0 82.501u 0
+ 82.503u {vdd} 90.501u {vdd} 90.503u 0 98.501u 0 98.503u {vdd} 106.501u {vdd} 106.503u 0 114.501u 0
+ 114.503u {vdd} 122.501u {vdd} 122.503u 0 130.501u 0 130.503u {vdd} 138.501u {vdd} 138.503u 0 146.501u 0
+ 146.503u {vdd} 154.501u {vdd} 154.503u 0 162.501u 0 162.503u {vdd} 170.501u {vdd} 170.503u 0 178.501u 0
+ 178.503u {vdd} 186.501u {vdd} 186.503u 0 194.501u 0 194.503u {vdd} 202.501u {vdd} 202.503u 0 210.501u 0
+ 210.503u {vdd} 218.501u {vdd} 218.503u 0 226.501u 0 226.503u {vdd} 234.501u {vdd} 234.503u 0 242.501u 0
+ 242.503u {vdd} 250.501u {vdd} 250.503u 0)
vcode4 code4_source 0 pwl(0 0 26.501u 0 26.503u {vdd} 42.501u {vdd} 42.503u 0 58.501u 0 58.503u {vdd}
+ 74.501u {vdd} 74.503u 0 90.501u 0 90.503u {vdd} 106.501u {vdd} 106.503u 0 122.501u 0 122.503u {vdd}
+ 138.501u {vdd} 138.503u 0 154.501u 0 154.503u {vdd} 170.501u {vdd} 170.503u 0 186.501u 0 186.503u {vdd}
+ 202.501u {vdd} 202.503u 0 218.501u 0 218.503u {vdd} 234.501u {vdd} 234.503u 0 250.501u 0 250.503u {vdd})
vcode5 code5_source 0 pwl(0 0 42.501u 0 42.503u {vdd} 74.501u {vdd} 74.503u 0 106.501u 0 106.503u {vdd}
+ 138.501u {vdd} 138.503u 0 170.501u 0 170.503u {vdd} 202.501u {vdd} 202.503u 0 234.501u 0 234.503u {vdd})
vcode6 code6_source 0 pwl(0 0 74.501u 0 74.503u {vdd} 138.501u {vdd} 138.503u 0 202.501u 0 202.503u {vdd})
vcode7 code7_source 0 pwl(0 0 138.501u 0 138.503u {vdd})
rcode0 code0_source code0_in 50
rcode1 code1_source code1_in 50
rcode2 code2_source code2_in 50
rcode3 code3_source code3_in 50
rcode4 code4_source code4_in 50
rcode5 code5_source code5_in 50
rcode6 code6_source code6_in 50
rcode7 code7_source code7_in 50
xcodebuf0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xcodebuf1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xcodebuf2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xcodebuf3 code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xcodebuf4 code4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xcodebuf5 code5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1
xcodebuf6 code6_in 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_1
xcodebuf7 code7_in 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_1

* Time-step guide: a breakpoint every nanosecond from 5 to 65 ns after each rising CLK edge, so the release
* and the kick are integrated at 1 ns steps while the rest of the ramp takes 4 ns steps
vguide guide 0 pwl(0 0 0.5u 0 0.504u 0 0.505u 1m 0.506u 0m 0.507u 1m 0.508u 0m 0.509u 1m 0.510u 0m 0.511u 1m
+ 0.512u 0m 0.513u 1m 0.514u 0m 0.515u 1m 0.516u 0m 0.517u 1m 0.518u 0m 0.519u 1m 0.520u 0m 0.521u 1m
+ 0.522u 0m 0.523u 1m 0.524u 0m 0.525u 1m 0.526u 0m 0.527u 1m 0.528u 0m 0.529u 1m 0.530u 0m 0.531u 1m
+ 0.532u 0m 0.533u 1m 0.534u 0m 0.535u 1m 0.536u 0m 0.537u 1m 0.538u 0m 0.539u 1m 0.540u 0m 0.541u 1m
+ 0.542u 0m 0.543u 1m 0.544u 0m 0.545u 1m 0.546u 0m 0.547u 1m 0.548u 0m 0.549u 1m 0.550u 0m 0.551u 1m
+ 0.552u 0m 0.553u 1m 0.554u 0m 0.555u 1m 0.556u 0m 0.557u 1m 0.558u 0m 0.559u 1m 0.560u 0m 0.561u 1m
+ 0.562u 0m 0.563u 1m 0.564u 0m 0.565u 1m 1.5u 0) r=0.5u
rguide guide 0 1meg

* Blocks
xbias vdd 0 pd ibs ibx ibd ibr bias
xiref vdd 0 pd clk ckd vref ibr vbp os zr par run slow iref
xdpwm vdd 0 clk pd code0 code1 code2 code3 code4 code5 code6 code7 vref vbp ibd pwm os zr ckd dpwm

* Loads: the unused bias outputs and the stage's PWM buffer
xload_ibs ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ibx ibx ibx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwmbuf pwm 0 0 vdd vdd pwm_load sky130_fd_sc_hd__buf_4

* Gear integration at the default charge tolerance; KLU is the faster solver for the two capacitor arrays.
.options klu method=gear
.tran 1n 257.6u 0 4n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pwm) v(xdpwm.ramp) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
echo "dnl: running 257.6 us, codes 10 to 246 from 20.5 us"
run
rusage all
wrdata pwm.txt v(clk) v(pwm) v(xdpwm.ramp) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
echo "dnl: wrote pwm.txt"

* Measure the code-10 and code-246 pulses and the margin to the next edge
let half = @vsupply[dc]/2
let w10_ns = -1
let w246_ns = -1
let t_fall246 = -1
let t_next = -1
meas tran w10_ns trig v(pwm) val=$&half rise=1 td=20.4u targ v(pwm) val=$&half fall=1 td=20.4u
meas tran w246_ns trig v(pwm) val=$&half rise=1 td=256.4u targ v(pwm) val=$&half fall=1 td=256.6u
meas tran t_fall246 when v(pwm)=$&half fall=1 td=256.6u
meas tran t_next when v(clk)=$&half rise=1 td=257.45u
if w10_ns < 0 or w246_ns < 0 or t_fall246 < 0 or t_next < 0
  echo "dnl: a measurement failed"
  echo "margin246_ns = fail"
  quit 1
end
if t_fall246 > t_next
  echo "dnl: code 246 did not trip before the next rising CLK edge"
  echo "margin246_ns = fail"
  quit 1
end
let margin246_ns = (t_next - t_fall246)*1e9
let w10_ns = w10_ns*1e9
let w246_ns = w246_ns*1e9
echo "w10_ns = $&w10_ns"
echo "w246_ns = $&w246_ns"
echo "margin246_ns = $&margin246_ns"
.endc
.end
