* CLK at 1 MHz from 0.5 us to 310 us, written by benches/stimulus.tcl; do not edit
Vclk clk_src 0 PWL(0 0 0.5u 0 0.505u {vdd} 1u {vdd} 1.005u 0 1.5u 0 1.505u {vdd} 2u {vdd}
+ 2.005u 0 2.5u 0 2.505u {vdd} 3u {vdd} 3.005u 0 3.5u 0 3.505u {vdd} 4u {vdd} 4.005u 0 4.5u 0
+ 4.505u {vdd} 5u {vdd} 5.005u 0 5.5u 0 5.505u {vdd} 6u {vdd} 6.005u 0 6.5u 0 6.505u {vdd}
+ 7u {vdd} 7.005u 0 7.5u 0 7.505u {vdd} 8u {vdd} 8.005u 0 8.5u 0 8.505u {vdd} 9u {vdd} 9.005u 0
+ 9.5u 0 9.505u {vdd} 10u {vdd} 10.005u 0 10.5u 0 10.505u {vdd} 11u {vdd} 11.005u 0 11.5u 0
+ 11.505u {vdd} 12u {vdd} 12.005u 0 12.5u 0 12.505u {vdd} 13u {vdd} 13.005u 0 13.5u 0
+ 13.505u {vdd} 14u {vdd} 14.005u 0 14.5u 0 14.505u {vdd} 15u {vdd} 15.005u 0 15.5u 0
+ 15.505u {vdd} 16u {vdd} 16.005u 0 16.5u 0 16.505u {vdd} 17u {vdd} 17.005u 0 17.5u 0
+ 17.505u {vdd} 18u {vdd} 18.005u 0 18.5u 0 18.505u {vdd} 19u {vdd} 19.005u 0 19.5u 0
+ 19.505u {vdd} 20u {vdd} 20.005u 0 20.5u 0 20.505u {vdd} 21u {vdd} 21.005u 0 21.5u 0
+ 21.505u {vdd} 22u {vdd} 22.005u 0 22.5u 0 22.505u {vdd} 23u {vdd} 23.005u 0 23.5u 0
+ 23.505u {vdd} 24u {vdd} 24.005u 0 24.5u 0 24.505u {vdd} 25u {vdd} 25.005u 0 25.5u 0
+ 25.505u {vdd} 26u {vdd} 26.005u 0 26.5u 0 26.505u {vdd} 27u {vdd} 27.005u 0 27.5u 0
+ 27.505u {vdd} 28u {vdd} 28.005u 0 28.5u 0 28.505u {vdd} 29u {vdd} 29.005u 0 29.5u 0
+ 29.505u {vdd} 30u {vdd} 30.005u 0 30.5u 0 30.505u {vdd} 31u {vdd} 31.005u 0 31.5u 0
+ 31.505u {vdd} 32u {vdd} 32.005u 0 32.5u 0 32.505u {vdd} 33u {vdd} 33.005u 0 33.5u 0
+ 33.505u {vdd} 34u {vdd} 34.005u 0 34.5u 0 34.505u {vdd} 35u {vdd} 35.005u 0 35.5u 0
+ 35.505u {vdd} 36u {vdd} 36.005u 0 36.5u 0 36.505u {vdd} 37u {vdd} 37.005u 0 37.5u 0
+ 37.505u {vdd} 38u {vdd} 38.005u 0 38.5u 0 38.505u {vdd} 39u {vdd} 39.005u 0 39.5u 0
+ 39.505u {vdd} 40u {vdd} 40.005u 0 40.5u 0 40.505u {vdd} 41u {vdd} 41.005u 0 41.5u 0
+ 41.505u {vdd} 42u {vdd} 42.005u 0 42.5u 0 42.505u {vdd} 43u {vdd} 43.005u 0 43.5u 0
+ 43.505u {vdd} 44u {vdd} 44.005u 0 44.5u 0 44.505u {vdd} 45u {vdd} 45.005u 0 45.5u 0
+ 45.505u {vdd} 46u {vdd} 46.005u 0 46.5u 0 46.505u {vdd} 47u {vdd} 47.005u 0 47.5u 0
+ 47.505u {vdd} 48u {vdd} 48.005u 0 48.5u 0 48.505u {vdd} 49u {vdd} 49.005u 0 49.5u 0
+ 49.505u {vdd} 50u {vdd} 50.005u 0 50.5u 0 50.505u {vdd} 51u {vdd} 51.005u 0 51.5u 0
+ 51.505u {vdd} 52u {vdd} 52.005u 0 52.5u 0 52.505u {vdd} 53u {vdd} 53.005u 0 53.5u 0
+ 53.505u {vdd} 54u {vdd} 54.005u 0 54.5u 0 54.505u {vdd} 55u {vdd} 55.005u 0 55.5u 0
+ 55.505u {vdd} 56u {vdd} 56.005u 0 56.5u 0 56.505u {vdd} 57u {vdd} 57.005u 0 57.5u 0
+ 57.505u {vdd} 58u {vdd} 58.005u 0 58.5u 0 58.505u {vdd} 59u {vdd} 59.005u 0 59.5u 0
+ 59.505u {vdd} 60u {vdd} 60.005u 0 60.5u 0 60.505u {vdd} 61u {vdd} 61.005u 0 61.5u 0
+ 61.505u {vdd} 62u {vdd} 62.005u 0 62.5u 0 62.505u {vdd} 63u {vdd} 63.005u 0 63.5u 0
+ 63.505u {vdd} 64u {vdd} 64.005u 0 64.5u 0 64.505u {vdd} 65u {vdd} 65.005u 0 65.5u 0
+ 65.505u {vdd} 66u {vdd} 66.005u 0 66.5u 0 66.505u {vdd} 67u {vdd} 67.005u 0 67.5u 0
+ 67.505u {vdd} 68u {vdd} 68.005u 0 68.5u 0 68.505u {vdd} 69u {vdd} 69.005u 0 69.5u 0
+ 69.505u {vdd} 70u {vdd} 70.005u 0 70.5u 0 70.505u {vdd} 71u {vdd} 71.005u 0 71.5u 0
+ 71.505u {vdd} 72u {vdd} 72.005u 0 72.5u 0 72.505u {vdd} 73u {vdd} 73.005u 0 73.5u 0
+ 73.505u {vdd} 74u {vdd} 74.005u 0 74.5u 0 74.505u {vdd} 75u {vdd} 75.005u 0 75.5u 0
+ 75.505u {vdd} 76u {vdd} 76.005u 0 76.5u 0 76.505u {vdd} 77u {vdd} 77.005u 0 77.5u 0
+ 77.505u {vdd} 78u {vdd} 78.005u 0 78.5u 0 78.505u {vdd} 79u {vdd} 79.005u 0 79.5u 0
+ 79.505u {vdd} 80u {vdd} 80.005u 0 80.5u 0 80.505u {vdd} 81u {vdd} 81.005u 0 81.5u 0
+ 81.505u {vdd} 82u {vdd} 82.005u 0 82.5u 0 82.505u {vdd} 83u {vdd} 83.005u 0 83.5u 0
+ 83.505u {vdd} 84u {vdd} 84.005u 0 84.5u 0 84.505u {vdd} 85u {vdd} 85.005u 0 85.5u 0
+ 85.505u {vdd} 86u {vdd} 86.005u 0 86.5u 0 86.505u {vdd} 87u {vdd} 87.005u 0 87.5u 0
+ 87.505u {vdd} 88u {vdd} 88.005u 0 88.5u 0 88.505u {vdd} 89u {vdd} 89.005u 0 89.5u 0
+ 89.505u {vdd} 90u {vdd} 90.005u 0 90.5u 0 90.505u {vdd} 91u {vdd} 91.005u 0 91.5u 0
+ 91.505u {vdd} 92u {vdd} 92.005u 0 92.5u 0 92.505u {vdd} 93u {vdd} 93.005u 0 93.5u 0
+ 93.505u {vdd} 94u {vdd} 94.005u 0 94.5u 0 94.505u {vdd} 95u {vdd} 95.005u 0 95.5u 0
+ 95.505u {vdd} 96u {vdd} 96.005u 0 96.5u 0 96.505u {vdd} 97u {vdd} 97.005u 0 97.5u 0
+ 97.505u {vdd} 98u {vdd} 98.005u 0 98.5u 0 98.505u {vdd} 99u {vdd} 99.005u 0 99.5u 0
+ 99.505u {vdd} 100u {vdd} 100.005u 0 100.5u 0 100.505u {vdd} 101u {vdd} 101.005u 0 101.5u 0
+ 101.505u {vdd} 102u {vdd} 102.005u 0 102.5u 0 102.505u {vdd} 103u {vdd} 103.005u 0 103.5u 0
+ 103.505u {vdd} 104u {vdd} 104.005u 0 104.5u 0 104.505u {vdd} 105u {vdd} 105.005u 0 105.5u 0
+ 105.505u {vdd} 106u {vdd} 106.005u 0 106.5u 0 106.505u {vdd} 107u {vdd} 107.005u 0 107.5u 0
+ 107.505u {vdd} 108u {vdd} 108.005u 0 108.5u 0 108.505u {vdd} 109u {vdd} 109.005u 0 109.5u 0
+ 109.505u {vdd} 110u {vdd} 110.005u 0 110.5u 0 110.505u {vdd} 111u {vdd} 111.005u 0 111.5u 0
+ 111.505u {vdd} 112u {vdd} 112.005u 0 112.5u 0 112.505u {vdd} 113u {vdd} 113.005u 0 113.5u 0
+ 113.505u {vdd} 114u {vdd} 114.005u 0 114.5u 0 114.505u {vdd} 115u {vdd} 115.005u 0 115.5u 0
+ 115.505u {vdd} 116u {vdd} 116.005u 0 116.5u 0 116.505u {vdd} 117u {vdd} 117.005u 0 117.5u 0
+ 117.505u {vdd} 118u {vdd} 118.005u 0 118.5u 0 118.505u {vdd} 119u {vdd} 119.005u 0 119.5u 0
+ 119.505u {vdd} 120u {vdd} 120.005u 0 120.5u 0 120.505u {vdd} 121u {vdd} 121.005u 0 121.5u 0
+ 121.505u {vdd} 122u {vdd} 122.005u 0 122.5u 0 122.505u {vdd} 123u {vdd} 123.005u 0 123.5u 0
+ 123.505u {vdd} 124u {vdd} 124.005u 0 124.5u 0 124.505u {vdd} 125u {vdd} 125.005u 0 125.5u 0
+ 125.505u {vdd} 126u {vdd} 126.005u 0 126.5u 0 126.505u {vdd} 127u {vdd} 127.005u 0 127.5u 0
+ 127.505u {vdd} 128u {vdd} 128.005u 0 128.5u 0 128.505u {vdd} 129u {vdd} 129.005u 0 129.5u 0
+ 129.505u {vdd} 130u {vdd} 130.005u 0 130.5u 0 130.505u {vdd} 131u {vdd} 131.005u 0 131.5u 0
+ 131.505u {vdd} 132u {vdd} 132.005u 0 132.5u 0 132.505u {vdd} 133u {vdd} 133.005u 0 133.5u 0
+ 133.505u {vdd} 134u {vdd} 134.005u 0 134.5u 0 134.505u {vdd} 135u {vdd} 135.005u 0 135.5u 0
+ 135.505u {vdd} 136u {vdd} 136.005u 0 136.5u 0 136.505u {vdd} 137u {vdd} 137.005u 0 137.5u 0
+ 137.505u {vdd} 138u {vdd} 138.005u 0 138.5u 0 138.505u {vdd} 139u {vdd} 139.005u 0 139.5u 0
+ 139.505u {vdd} 140u {vdd} 140.005u 0 140.5u 0 140.505u {vdd} 141u {vdd} 141.005u 0 141.5u 0
+ 141.505u {vdd} 142u {vdd} 142.005u 0 142.5u 0 142.505u {vdd} 143u {vdd} 143.005u 0 143.5u 0
+ 143.505u {vdd} 144u {vdd} 144.005u 0 144.5u 0 144.505u {vdd} 145u {vdd} 145.005u 0 145.5u 0
+ 145.505u {vdd} 146u {vdd} 146.005u 0 146.5u 0 146.505u {vdd} 147u {vdd} 147.005u 0 147.5u 0
+ 147.505u {vdd} 148u {vdd} 148.005u 0 148.5u 0 148.505u {vdd} 149u {vdd} 149.005u 0 149.5u 0
+ 149.505u {vdd} 150u {vdd} 150.005u 0 150.5u 0 150.505u {vdd} 151u {vdd} 151.005u 0 151.5u 0
+ 151.505u {vdd} 152u {vdd} 152.005u 0 152.5u 0 152.505u {vdd} 153u {vdd} 153.005u 0 153.5u 0
+ 153.505u {vdd} 154u {vdd} 154.005u 0 154.5u 0 154.505u {vdd} 155u {vdd} 155.005u 0 155.5u 0
+ 155.505u {vdd} 156u {vdd} 156.005u 0 156.5u 0 156.505u {vdd} 157u {vdd} 157.005u 0 157.5u 0
+ 157.505u {vdd} 158u {vdd} 158.005u 0 158.5u 0 158.505u {vdd} 159u {vdd} 159.005u 0 159.5u 0
+ 159.505u {vdd} 160u {vdd} 160.005u 0 160.5u 0 160.505u {vdd} 161u {vdd} 161.005u 0 161.5u 0
+ 161.505u {vdd} 162u {vdd} 162.005u 0 162.5u 0 162.505u {vdd} 163u {vdd} 163.005u 0 163.5u 0
+ 163.505u {vdd} 164u {vdd} 164.005u 0 164.5u 0 164.505u {vdd} 165u {vdd} 165.005u 0 165.5u 0
+ 165.505u {vdd} 166u {vdd} 166.005u 0 166.5u 0 166.505u {vdd} 167u {vdd} 167.005u 0 167.5u 0
+ 167.505u {vdd} 168u {vdd} 168.005u 0 168.5u 0 168.505u {vdd} 169u {vdd} 169.005u 0 169.5u 0
+ 169.505u {vdd} 170u {vdd} 170.005u 0 170.5u 0 170.505u {vdd} 171u {vdd} 171.005u 0 171.5u 0
+ 171.505u {vdd} 172u {vdd} 172.005u 0 172.5u 0 172.505u {vdd} 173u {vdd} 173.005u 0 173.5u 0
+ 173.505u {vdd} 174u {vdd} 174.005u 0 174.5u 0 174.505u {vdd} 175u {vdd} 175.005u 0 175.5u 0
+ 175.505u {vdd} 176u {vdd} 176.005u 0 176.5u 0 176.505u {vdd} 177u {vdd} 177.005u 0 177.5u 0
+ 177.505u {vdd} 178u {vdd} 178.005u 0 178.5u 0 178.505u {vdd} 179u {vdd} 179.005u 0 179.5u 0
+ 179.505u {vdd} 180u {vdd} 180.005u 0 180.5u 0 180.505u {vdd} 181u {vdd} 181.005u 0 181.5u 0
+ 181.505u {vdd} 182u {vdd} 182.005u 0 182.5u 0 182.505u {vdd} 183u {vdd} 183.005u 0 183.5u 0
+ 183.505u {vdd} 184u {vdd} 184.005u 0 184.5u 0 184.505u {vdd} 185u {vdd} 185.005u 0 185.5u 0
+ 185.505u {vdd} 186u {vdd} 186.005u 0 186.5u 0 186.505u {vdd} 187u {vdd} 187.005u 0 187.5u 0
+ 187.505u {vdd} 188u {vdd} 188.005u 0 188.5u 0 188.505u {vdd} 189u {vdd} 189.005u 0 189.5u 0
+ 189.505u {vdd} 190u {vdd} 190.005u 0 190.5u 0 190.505u {vdd} 191u {vdd} 191.005u 0 191.5u 0
+ 191.505u {vdd} 192u {vdd} 192.005u 0 192.5u 0 192.505u {vdd} 193u {vdd} 193.005u 0 193.5u 0
+ 193.505u {vdd} 194u {vdd} 194.005u 0 194.5u 0 194.505u {vdd} 195u {vdd} 195.005u 0 195.5u 0
+ 195.505u {vdd} 196u {vdd} 196.005u 0 196.5u 0 196.505u {vdd} 197u {vdd} 197.005u 0 197.5u 0
+ 197.505u {vdd} 198u {vdd} 198.005u 0 198.5u 0 198.505u {vdd} 199u {vdd} 199.005u 0 199.5u 0
+ 199.505u {vdd} 200u {vdd} 200.005u 0 200.5u 0 200.505u {vdd} 201u {vdd} 201.005u 0 201.5u 0
+ 201.505u {vdd} 202u {vdd} 202.005u 0 202.5u 0 202.505u {vdd} 203u {vdd} 203.005u 0 203.5u 0
+ 203.505u {vdd} 204u {vdd} 204.005u 0 204.5u 0 204.505u {vdd} 205u {vdd} 205.005u 0 205.5u 0
+ 205.505u {vdd} 206u {vdd} 206.005u 0 206.5u 0 206.505u {vdd} 207u {vdd} 207.005u 0 207.5u 0
+ 207.505u {vdd} 208u {vdd} 208.005u 0 208.5u 0 208.505u {vdd} 209u {vdd} 209.005u 0 209.5u 0
+ 209.505u {vdd} 210u {vdd} 210.005u 0 210.5u 0 210.505u {vdd} 211u {vdd} 211.005u 0 211.5u 0
+ 211.505u {vdd} 212u {vdd} 212.005u 0 212.5u 0 212.505u {vdd} 213u {vdd} 213.005u 0 213.5u 0
+ 213.505u {vdd} 214u {vdd} 214.005u 0 214.5u 0 214.505u {vdd} 215u {vdd} 215.005u 0 215.5u 0
+ 215.505u {vdd} 216u {vdd} 216.005u 0 216.5u 0 216.505u {vdd} 217u {vdd} 217.005u 0 217.5u 0
+ 217.505u {vdd} 218u {vdd} 218.005u 0 218.5u 0 218.505u {vdd} 219u {vdd} 219.005u 0 219.5u 0
+ 219.505u {vdd} 220u {vdd} 220.005u 0 220.5u 0 220.505u {vdd} 221u {vdd} 221.005u 0 221.5u 0
+ 221.505u {vdd} 222u {vdd} 222.005u 0 222.5u 0 222.505u {vdd} 223u {vdd} 223.005u 0 223.5u 0
+ 223.505u {vdd} 224u {vdd} 224.005u 0 224.5u 0 224.505u {vdd} 225u {vdd} 225.005u 0 225.5u 0
+ 225.505u {vdd} 226u {vdd} 226.005u 0 226.5u 0 226.505u {vdd} 227u {vdd} 227.005u 0 227.5u 0
+ 227.505u {vdd} 228u {vdd} 228.005u 0 228.5u 0 228.505u {vdd} 229u {vdd} 229.005u 0 229.5u 0
+ 229.505u {vdd} 230u {vdd} 230.005u 0 230.5u 0 230.505u {vdd} 231u {vdd} 231.005u 0 231.5u 0
+ 231.505u {vdd} 232u {vdd} 232.005u 0 232.5u 0 232.505u {vdd} 233u {vdd} 233.005u 0 233.5u 0
+ 233.505u {vdd} 234u {vdd} 234.005u 0 234.5u 0 234.505u {vdd} 235u {vdd} 235.005u 0 235.5u 0
+ 235.505u {vdd} 236u {vdd} 236.005u 0 236.5u 0 236.505u {vdd} 237u {vdd} 237.005u 0 237.5u 0
+ 237.505u {vdd} 238u {vdd} 238.005u 0 238.5u 0 238.505u {vdd} 239u {vdd} 239.005u 0 239.5u 0
+ 239.505u {vdd} 240u {vdd} 240.005u 0 240.5u 0 240.505u {vdd} 241u {vdd} 241.005u 0 241.5u 0
+ 241.505u {vdd} 242u {vdd} 242.005u 0 242.5u 0 242.505u {vdd} 243u {vdd} 243.005u 0 243.5u 0
+ 243.505u {vdd} 244u {vdd} 244.005u 0 244.5u 0 244.505u {vdd} 245u {vdd} 245.005u 0 245.5u 0
+ 245.505u {vdd} 246u {vdd} 246.005u 0 246.5u 0 246.505u {vdd} 247u {vdd} 247.005u 0 247.5u 0
+ 247.505u {vdd} 248u {vdd} 248.005u 0 248.5u 0 248.505u {vdd} 249u {vdd} 249.005u 0 249.5u 0
+ 249.505u {vdd} 250u {vdd} 250.005u 0 250.5u 0 250.505u {vdd} 251u {vdd} 251.005u 0 251.5u 0
+ 251.505u {vdd} 252u {vdd} 252.005u 0 252.5u 0 252.505u {vdd} 253u {vdd} 253.005u 0 253.5u 0
+ 253.505u {vdd} 254u {vdd} 254.005u 0 254.5u 0 254.505u {vdd} 255u {vdd} 255.005u 0 255.5u 0
+ 255.505u {vdd} 256u {vdd} 256.005u 0 256.5u 0 256.505u {vdd} 257u {vdd} 257.005u 0 257.5u 0
+ 257.505u {vdd} 258u {vdd} 258.005u 0 258.5u 0 258.505u {vdd} 259u {vdd} 259.005u 0 259.5u 0
+ 259.505u {vdd} 260u {vdd} 260.005u 0 260.5u 0 260.505u {vdd} 261u {vdd} 261.005u 0 261.5u 0
+ 261.505u {vdd} 262u {vdd} 262.005u 0 262.5u 0 262.505u {vdd} 263u {vdd} 263.005u 0 263.5u 0
+ 263.505u {vdd} 264u {vdd} 264.005u 0 264.5u 0 264.505u {vdd} 265u {vdd} 265.005u 0 265.5u 0
+ 265.505u {vdd} 266u {vdd} 266.005u 0 266.5u 0 266.505u {vdd} 267u {vdd} 267.005u 0 267.5u 0
+ 267.505u {vdd} 268u {vdd} 268.005u 0 268.5u 0 268.505u {vdd} 269u {vdd} 269.005u 0 269.5u 0
+ 269.505u {vdd} 270u {vdd} 270.005u 0 270.5u 0 270.505u {vdd} 271u {vdd} 271.005u 0 271.5u 0
+ 271.505u {vdd} 272u {vdd} 272.005u 0 272.5u 0 272.505u {vdd} 273u {vdd} 273.005u 0 273.5u 0
+ 273.505u {vdd} 274u {vdd} 274.005u 0 274.5u 0 274.505u {vdd} 275u {vdd} 275.005u 0 275.5u 0
+ 275.505u {vdd} 276u {vdd} 276.005u 0 276.5u 0 276.505u {vdd} 277u {vdd} 277.005u 0 277.5u 0
+ 277.505u {vdd} 278u {vdd} 278.005u 0 278.5u 0 278.505u {vdd} 279u {vdd} 279.005u 0 279.5u 0
+ 279.505u {vdd} 280u {vdd} 280.005u 0 280.5u 0 280.505u {vdd} 281u {vdd} 281.005u 0 281.5u 0
+ 281.505u {vdd} 282u {vdd} 282.005u 0 282.5u 0 282.505u {vdd} 283u {vdd} 283.005u 0 283.5u 0
+ 283.505u {vdd} 284u {vdd} 284.005u 0 284.5u 0 284.505u {vdd} 285u {vdd} 285.005u 0 285.5u 0
+ 285.505u {vdd} 286u {vdd} 286.005u 0 286.5u 0 286.505u {vdd} 287u {vdd} 287.005u 0 287.5u 0
+ 287.505u {vdd} 288u {vdd} 288.005u 0 288.5u 0 288.505u {vdd} 289u {vdd} 289.005u 0 289.5u 0
+ 289.505u {vdd} 290u {vdd} 290.005u 0 290.5u 0 290.505u {vdd} 291u {vdd} 291.005u 0 291.5u 0
+ 291.505u {vdd} 292u {vdd} 292.005u 0 292.5u 0 292.505u {vdd} 293u {vdd} 293.005u 0 293.5u 0
+ 293.505u {vdd} 294u {vdd} 294.005u 0 294.5u 0 294.505u {vdd} 295u {vdd} 295.005u 0 295.5u 0
+ 295.505u {vdd} 296u {vdd} 296.005u 0 296.5u 0 296.505u {vdd} 297u {vdd} 297.005u 0 297.5u 0
+ 297.505u {vdd} 298u {vdd} 298.005u 0 298.5u 0 298.505u {vdd} 299u {vdd} 299.005u 0 299.5u 0
+ 299.505u {vdd} 300u {vdd} 300.005u 0 300.5u 0 300.505u {vdd} 301u {vdd} 301.005u 0 301.5u 0
+ 301.505u {vdd} 302u {vdd} 302.005u 0 302.5u 0 302.505u {vdd} 303u {vdd} 303.005u 0 303.5u 0
+ 303.505u {vdd} 304u {vdd} 304.005u 0 304.5u 0 304.505u {vdd} 305u {vdd} 305.005u 0 305.5u 0
+ 305.505u {vdd} 306u {vdd} 306.005u 0 306.5u 0 306.505u {vdd} 307u {vdd} 307.005u 0 307.5u 0
+ 307.505u {vdd} 308u {vdd} 308.005u 0 308.5u 0 308.505u {vdd} 309u {vdd} 309.005u 0 309.5u 0
+ 309.505u {vdd} 310u {vdd} 310.005u 0)
