* EN rises at 45 us at code 0, CLK low, written by benches/stimulus.tcl; do not edit
Vtone tone_src 0 PWL(0 0 20u 0 20.001u {0.2*vdd} 20.002u {0.4*vdd} 20.003u {0.6*vdd}
+ 20.004u {0.8*vdd} 20.005u {vdd} 70u {vdd} 70.001u {0.8*vdd} 70.002u {0.6*vdd}
+ 70.003u {0.4*vdd} 70.004u {0.2*vdd} 70.005u 0 120u 0 120.001u {0.2*vdd} 120.002u {0.4*vdd}
+ 120.003u {0.6*vdd} 120.004u {0.8*vdd} 120.005u {vdd} 170u {vdd} 170.001u {0.8*vdd}
+ 170.002u {0.6*vdd} 170.003u {0.4*vdd} 170.004u {0.2*vdd} 170.005u 0 220u 0 220.001u {0.2*vdd}
+ 220.002u {0.4*vdd} 220.003u {0.6*vdd} 220.004u {0.8*vdd} 220.005u {vdd} 270u {vdd}
+ 270.001u {0.8*vdd} 270.002u {0.6*vdd} 270.003u {0.4*vdd} 270.004u {0.2*vdd} 270.005u 0)
Vclk clk_src 0 0
Vatt3 att3_src 0 0
Vatt2 att2_src 0 0
Vatt1 att1_src 0 0
Vatt0 att0_src 0 0
Ven en_src 0 PWL(0 0 45u 0 45.001u {0.2*vdd} 45.002u {0.4*vdd} 45.003u {0.6*vdd}
+ 45.004u {0.8*vdd} 45.005u {vdd})
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}
Vwake wake 0 PWL(0 0 45u 0 45.001u 1 45.002u 0 45.003u 1 45.004u 0 45.005u 1 45.006u 0 45.007u 1
+ 45.008u 0 45.009u 1 45.01u 0 45.011u 1 45.012u 0 45.013u 1 45.014u 0 45.015u 1 45.016u 0
+ 45.017u 1 45.018u 0 45.019u 1 45.02u 0 45.021u 1 45.022u 0 45.023u 1 45.024u 0 45.025u 1
+ 45.026u 0 45.027u 1 45.028u 0 45.029u 1 45.03u 0 45.031u 1 45.032u 0 45.033u 1 45.034u 0
+ 45.035u 1 45.036u 0 45.037u 1 45.038u 0 45.039u 1 45.04u 0 45.041u 1 45.042u 0 45.043u 1
+ 45.044u 0 45.045u 1 45.046u 0 45.047u 1 45.048u 0 45.049u 1 45.05u 0 45.051u 1 45.052u 0
+ 45.053u 1 45.054u 0 45.055u 1 45.056u 0 45.057u 1 45.058u 0 45.059u 1 45.06u 0 45.061u 1
+ 45.062u 0 45.063u 1 45.064u 0 45.065u 1 45.066u 0 45.067u 1 45.068u 0 45.069u 1 45.07u 0
+ 45.071u 1 45.072u 0 45.073u 1 45.074u 0 45.075u 1 45.076u 0 45.077u 1 45.078u 0 45.079u 1
+ 45.08u 0 45.081u 1 45.082u 0 45.083u 1 45.084u 0 45.085u 1 45.086u 0 45.087u 1 45.088u 0
+ 45.089u 1 45.09u 0 45.091u 1 45.092u 0 45.093u 1 45.094u 0 45.095u 1 45.096u 0 45.097u 1
+ 45.098u 0 45.099u 1 45.1u 0 45.101u 1 45.102u 0 45.103u 1 45.104u 0 45.105u 1 45.106u 0
+ 45.107u 1 45.108u 0 45.109u 1 45.11u 0 45.111u 1 45.112u 0 45.113u 1 45.114u 0 45.115u 1
+ 45.116u 0 45.117u 1 45.118u 0 45.119u 1 45.12u 0 45.121u 1 45.122u 0 45.123u 1 45.124u 0
+ 45.125u 1 45.126u 0 45.127u 1 45.128u 0 45.129u 1 45.13u 0 45.131u 1 45.132u 0 45.133u 1
+ 45.134u 0 45.135u 1 45.136u 0 45.137u 1 45.138u 0 45.139u 1 45.14u 0 45.141u 1 45.142u 0
+ 45.143u 1 45.144u 0 45.145u 1 45.146u 0 45.147u 1 45.148u 0 45.149u 1 45.15u 0 45.151u 1
+ 45.152u 0 45.153u 1 45.154u 0 45.155u 1 45.156u 0 45.157u 1 45.158u 0 45.159u 1 45.16u 0
+ 45.161u 1 45.162u 0 45.163u 1 45.164u 0 45.165u 1 45.166u 0 45.167u 1 45.168u 0 45.169u 1
+ 45.17u 0 45.171u 1 45.172u 0 45.173u 1 45.174u 0 45.175u 1 45.176u 0 45.177u 1 45.178u 0
+ 45.179u 1 45.18u 0 45.181u 1 45.182u 0 45.183u 1 45.184u 0 45.185u 1 45.186u 0 45.187u 1
+ 45.188u 0 45.189u 1 45.19u 0 45.191u 1 45.192u 0 45.193u 1 45.194u 0 45.195u 1 45.196u 0
+ 45.197u 1 45.198u 0 45.199u 1 45.2u 0 45.201u 1 45.202u 0 45.203u 1 45.204u 0 45.205u 1
+ 45.206u 0 45.207u 1 45.208u 0 45.209u 1 45.21u 0 45.211u 1 45.212u 0 45.213u 1 45.214u 0
+ 45.215u 1 45.216u 0 45.217u 1 45.218u 0 45.219u 1 45.22u 0 45.221u 1 45.222u 0 45.223u 1
+ 45.224u 0 45.225u 1 45.226u 0 45.227u 1 45.228u 0 45.229u 1 45.23u 0 45.231u 1 45.232u 0
+ 45.233u 1 45.234u 0 45.235u 1 45.236u 0 45.237u 1 45.238u 0 45.239u 1 45.24u 0 45.241u 1
+ 45.242u 0 45.243u 1 45.244u 0 45.245u 1 45.246u 0 45.247u 1 45.248u 0 45.249u 1 45.25u 0
+ 45.251u 1 45.252u 0 45.253u 1 45.254u 0 45.255u 1 45.256u 0 45.257u 1 45.258u 0 45.259u 1
+ 45.26u 0 45.261u 1 45.262u 0 45.263u 1 45.264u 0 45.265u 1 45.266u 0 45.267u 1 45.268u 0
+ 45.269u 1 45.27u 0 45.271u 1 45.272u 0 45.273u 1 45.274u 0 45.275u 1 45.276u 0 45.277u 1
+ 45.278u 0 45.279u 1 45.28u 0 45.281u 1 45.282u 0 45.283u 1 45.284u 0 45.285u 1 45.286u 0
+ 45.287u 1 45.288u 0 45.289u 1 45.29u 0 45.291u 1 45.292u 0 45.293u 1 45.294u 0 45.295u 1
+ 45.296u 0 45.297u 1 45.298u 0 45.299u 1 45.3u 0 45.301u 1 45.302u 0 45.303u 1 45.304u 0
+ 45.305u 1 45.306u 0 45.307u 1 45.308u 0 45.309u 1 45.31u 0 45.311u 1 45.312u 0 45.313u 1
+ 45.314u 0 45.315u 1 45.316u 0 45.317u 1 45.318u 0 45.319u 1 45.32u 0 45.321u 1 45.322u 0
+ 45.323u 1 45.324u 0 45.325u 1 45.326u 0 45.327u 1 45.328u 0 45.329u 1 45.33u 0 45.331u 1
+ 45.332u 0 45.333u 1 45.334u 0 45.335u 1 45.336u 0 45.337u 1 45.338u 0 45.339u 1 45.34u 0
+ 45.341u 1 45.342u 0 45.343u 1 45.344u 0 45.345u 1 45.346u 0 45.347u 1 45.348u 0 45.349u 1
+ 45.35u 0 45.351u 1 45.352u 0 45.353u 1 45.354u 0 45.355u 1 45.356u 0 45.357u 1 45.358u 0
+ 45.359u 1 45.36u 0 45.361u 1 45.362u 0 45.363u 1 45.364u 0 45.365u 1 45.366u 0 45.367u 1
+ 45.368u 0 45.369u 1 45.37u 0 45.371u 1 45.372u 0 45.373u 1 45.374u 0 45.375u 1 45.376u 0
+ 45.377u 1 45.378u 0 45.379u 1 45.38u 0 45.381u 1 45.382u 0 45.383u 1 45.384u 0 45.385u 1
+ 45.386u 0 45.387u 1 45.388u 0 45.389u 1 45.39u 0 45.391u 1 45.392u 0 45.393u 1 45.394u 0
+ 45.395u 1 45.396u 0 45.397u 1 45.398u 0 45.399u 1 45.4u 0 45.401u 1 45.402u 0 45.403u 1
+ 45.404u 0 45.405u 1 45.406u 0 45.407u 1 45.408u 0 45.409u 1 45.41u 0 45.411u 1 45.412u 0
+ 45.413u 1 45.414u 0 45.415u 1 45.416u 0 45.417u 1 45.418u 0 45.419u 1 45.42u 0 45.421u 1
+ 45.422u 0 45.423u 1 45.424u 0 45.425u 1 45.426u 0 45.427u 1 45.428u 0 45.429u 1 45.43u 0
+ 45.431u 1 45.432u 0 45.433u 1 45.434u 0 45.435u 1 45.436u 0 45.437u 1 45.438u 0 45.439u 1
+ 45.44u 0 45.441u 1 45.442u 0 45.443u 1 45.444u 0 45.445u 1 45.446u 0 45.447u 1 45.448u 0
+ 45.449u 1 45.45u 0 45.451u 1 45.452u 0 45.453u 1 45.454u 0 45.455u 1 45.456u 0 45.457u 1
+ 45.458u 0 45.459u 1 45.46u 0 45.461u 1 45.462u 0 45.463u 1 45.464u 0 45.465u 1 45.466u 0
+ 45.467u 1 45.468u 0 45.469u 1 45.47u 0 45.471u 1 45.472u 0 45.473u 1 45.474u 0 45.475u 1
+ 45.476u 0 45.477u 1 45.478u 0 45.479u 1 45.48u 0 45.481u 1 45.482u 0 45.483u 1 45.484u 0
+ 45.485u 1 45.486u 0 45.487u 1 45.488u 0 45.489u 1 45.49u 0 45.491u 1 45.492u 0 45.493u 1
+ 45.494u 0 45.495u 1 45.496u 0 45.497u 1 45.498u 0 45.499u 1 45.5u 0 45.501u 1 45.502u 0
+ 45.503u 1 45.504u 0 45.505u 1 45.506u 0 45.507u 1 45.508u 0 45.509u 1 45.51u 0 45.511u 1
+ 45.512u 0 45.513u 1 45.514u 0 45.515u 1 45.516u 0 45.517u 1 45.518u 0 45.519u 1 45.52u 0
+ 45.521u 1 45.522u 0 45.523u 1 45.524u 0 45.525u 1 45.526u 0 45.527u 1 45.528u 0 45.529u 1
+ 45.53u 0 45.531u 1 45.532u 0 45.533u 1 45.534u 0 45.535u 1 45.536u 0 45.537u 1 45.538u 0
+ 45.539u 1 45.54u 0 45.541u 1 45.542u 0 45.543u 1 45.544u 0 45.545u 1 45.546u 0 45.547u 1
+ 45.548u 0 45.549u 1 45.55u 0 45.551u 1 45.552u 0 45.553u 1 45.554u 0 45.555u 1 45.556u 0
+ 45.557u 1 45.558u 0 45.559u 1 45.56u 0 45.561u 1 45.562u 0 45.563u 1 45.564u 0 45.565u 1
+ 45.566u 0 45.567u 1 45.568u 0 45.569u 1 45.57u 0 45.571u 1 45.572u 0 45.573u 1 45.574u 0
+ 45.575u 1 45.576u 0 45.577u 1 45.578u 0 45.579u 1 45.58u 0 45.581u 1 45.582u 0 45.583u 1
+ 45.584u 0 45.585u 1 45.586u 0 45.587u 1 45.588u 0 45.589u 1 45.59u 0 45.591u 1 45.592u 0
+ 45.593u 1 45.594u 0 45.595u 1 45.596u 0 45.597u 1 45.598u 0 45.599u 1 45.6u 0 45.601u 1
+ 45.602u 0 45.603u 1 45.604u 0 45.605u 1 45.606u 0 45.607u 1 45.608u 0 45.609u 1 45.61u 0
+ 45.611u 1 45.612u 0 45.613u 1 45.614u 0 45.615u 1 45.616u 0 45.617u 1 45.618u 0 45.619u 1
+ 45.62u 0 45.621u 1 45.622u 0 45.623u 1 45.624u 0 45.625u 1 45.626u 0 45.627u 1 45.628u 0
+ 45.629u 1 45.63u 0 45.631u 1 45.632u 0 45.633u 1 45.634u 0 45.635u 1 45.636u 0 45.637u 1
+ 45.638u 0 45.639u 1 45.64u 0 45.641u 1 45.642u 0 45.643u 1 45.644u 0 45.645u 1 45.646u 0
+ 45.647u 1 45.648u 0 45.649u 1 45.65u 0 45.651u 1 45.652u 0 45.653u 1 45.654u 0 45.655u 1
+ 45.656u 0 45.657u 1 45.658u 0 45.659u 1 45.66u 0 45.661u 1 45.662u 0 45.663u 1 45.664u 0
+ 45.665u 1 45.666u 0 45.667u 1 45.668u 0 45.669u 1 45.67u 0 45.671u 1 45.672u 0 45.673u 1
+ 45.674u 0 45.675u 1 45.676u 0 45.677u 1 45.678u 0 45.679u 1 45.68u 0 45.681u 1 45.682u 0
+ 45.683u 1 45.684u 0 45.685u 1 45.686u 0 45.687u 1 45.688u 0 45.689u 1 45.69u 0 45.691u 1
+ 45.692u 0 45.693u 1 45.694u 0 45.695u 1 45.696u 0 45.697u 1 45.698u 0 45.699u 1 45.7u 0
+ 45.701u 1 45.702u 0 45.703u 1 45.704u 0 45.705u 1 45.706u 0 45.707u 1 45.708u 0 45.709u 1
+ 45.71u 0 45.711u 1 45.712u 0 45.713u 1 45.714u 0 45.715u 1 45.716u 0 45.717u 1 45.718u 0
+ 45.719u 1 45.72u 0 45.721u 1 45.722u 0 45.723u 1 45.724u 0 45.725u 1 45.726u 0 45.727u 1
+ 45.728u 0 45.729u 1 45.73u 0 45.731u 1 45.732u 0 45.733u 1 45.734u 0 45.735u 1 45.736u 0
+ 45.737u 1 45.738u 0 45.739u 1 45.74u 0 45.741u 1 45.742u 0 45.743u 1 45.744u 0 45.745u 1
+ 45.746u 0 45.747u 1 45.748u 0 45.749u 1 45.75u 0 45.751u 1 45.752u 0 45.753u 1 45.754u 0
+ 45.755u 1 45.756u 0 45.757u 1 45.758u 0 45.759u 1 45.76u 0 45.761u 1 45.762u 0 45.763u 1
+ 45.764u 0 45.765u 1 45.766u 0 45.767u 1 45.768u 0 45.769u 1 45.77u 0 45.771u 1 45.772u 0
+ 45.773u 1 45.774u 0 45.775u 1 45.776u 0 45.777u 1 45.778u 0 45.779u 1 45.78u 0 45.781u 1
+ 45.782u 0 45.783u 1 45.784u 0 45.785u 1 45.786u 0 45.787u 1 45.788u 0 45.789u 1 45.79u 0
+ 45.791u 1 45.792u 0 45.793u 1 45.794u 0 45.795u 1 45.796u 0 45.797u 1 45.798u 0 45.799u 1
+ 45.8u 0 45.801u 1 45.802u 0 45.803u 1 45.804u 0 45.805u 1 45.806u 0 45.807u 1 45.808u 0
+ 45.809u 1 45.81u 0 45.811u 1 45.812u 0 45.813u 1 45.814u 0 45.815u 1 45.816u 0 45.817u 1
+ 45.818u 0 45.819u 1 45.82u 0 45.821u 1 45.822u 0 45.823u 1 45.824u 0 45.825u 1 45.826u 0
+ 45.827u 1 45.828u 0 45.829u 1 45.83u 0 45.831u 1 45.832u 0 45.833u 1 45.834u 0 45.835u 1
+ 45.836u 0 45.837u 1 45.838u 0 45.839u 1 45.84u 0 45.841u 1 45.842u 0 45.843u 1 45.844u 0
+ 45.845u 1 45.846u 0 45.847u 1 45.848u 0 45.849u 1 45.85u 0 45.851u 1 45.852u 0 45.853u 1
+ 45.854u 0 45.855u 1 45.856u 0 45.857u 1 45.858u 0 45.859u 1 45.86u 0 45.861u 1 45.862u 0
+ 45.863u 1 45.864u 0 45.865u 1 45.866u 0 45.867u 1 45.868u 0 45.869u 1 45.87u 0 45.871u 1
+ 45.872u 0 45.873u 1 45.874u 0 45.875u 1 45.876u 0 45.877u 1 45.878u 0 45.879u 1 45.88u 0
+ 45.881u 1 45.882u 0 45.883u 1 45.884u 0 45.885u 1 45.886u 0 45.887u 1 45.888u 0 45.889u 1
+ 45.89u 0 45.891u 1 45.892u 0 45.893u 1 45.894u 0 45.895u 1 45.896u 0 45.897u 1 45.898u 0
+ 45.899u 1 45.9u 0 45.901u 1 45.902u 0 45.903u 1 45.904u 0 45.905u 1 45.906u 0 45.907u 1
+ 45.908u 0 45.909u 1 45.91u 0 45.911u 1 45.912u 0 45.913u 1 45.914u 0 45.915u 1 45.916u 0
+ 45.917u 1 45.918u 0 45.919u 1 45.92u 0 45.921u 1 45.922u 0 45.923u 1 45.924u 0 45.925u 1
+ 45.926u 0 45.927u 1 45.928u 0 45.929u 1 45.93u 0 45.931u 1 45.932u 0 45.933u 1 45.934u 0
+ 45.935u 1 45.936u 0 45.937u 1 45.938u 0 45.939u 1 45.94u 0 45.941u 1 45.942u 0 45.943u 1
+ 45.944u 0 45.945u 1 45.946u 0 45.947u 1 45.948u 0 45.949u 1 45.95u 0 45.951u 1 45.952u 0
+ 45.953u 1 45.954u 0 45.955u 1 45.956u 0 45.957u 1 45.958u 0 45.959u 1 45.96u 0 45.961u 1
+ 45.962u 0 45.963u 1 45.964u 0 45.965u 1 45.966u 0 45.967u 1 45.968u 0 45.969u 1 45.97u 0
+ 45.971u 1 45.972u 0 45.973u 1 45.974u 0 45.975u 1 45.976u 0 45.977u 1 45.978u 0 45.979u 1
+ 45.98u 0 45.981u 1 45.982u 0 45.983u 1 45.984u 0 45.985u 1 45.986u 0 45.987u 1 45.988u 0
+ 45.989u 1 45.99u 0 45.991u 1 45.992u 0 45.993u 1 45.994u 0 45.995u 1 45.996u 0 45.997u 1
+ 45.998u 0 45.999u 1 46u 0 46.001u 1 46.002u 0 46.003u 1 46.004u 0 46.005u 1 46.006u 0
+ 46.007u 1 46.008u 0 46.009u 1 46.01u 0 46.011u 1 46.012u 0 46.013u 1 46.014u 0 46.015u 1
+ 46.016u 0 46.017u 1 46.018u 0 46.019u 1 46.02u 0 46.021u 1 46.022u 0 46.023u 1 46.024u 0
+ 46.025u 1 46.026u 0 46.027u 1 46.028u 0 46.029u 1 46.03u 0 46.031u 1 46.032u 0 46.033u 1
+ 46.034u 0 46.035u 1 46.036u 0 46.037u 1 46.038u 0 46.039u 1 46.04u 0 46.041u 1 46.042u 0
+ 46.043u 1 46.044u 0 46.045u 1 46.046u 0 46.047u 1 46.048u 0 46.049u 1 46.05u 0 46.051u 1
+ 46.052u 0 46.053u 1 46.054u 0 46.055u 1 46.056u 0 46.057u 1 46.058u 0 46.059u 1 46.06u 0
+ 46.061u 1 46.062u 0 46.063u 1 46.064u 0 46.065u 1 46.066u 0 46.067u 1 46.068u 0 46.069u 1
+ 46.07u 0 46.071u 1 46.072u 0 46.073u 1 46.074u 0 46.075u 1 46.076u 0 46.077u 1 46.078u 0
+ 46.079u 1 46.08u 0 46.081u 1 46.082u 0 46.083u 1 46.084u 0 46.085u 1 46.086u 0 46.087u 1
+ 46.088u 0 46.089u 1 46.09u 0 46.091u 1 46.092u 0 46.093u 1 46.094u 0 46.095u 1 46.096u 0
+ 46.097u 1 46.098u 0 46.099u 1 46.1u 0 46.101u 1 46.102u 0 46.103u 1 46.104u 0 46.105u 1
+ 46.106u 0 46.107u 1 46.108u 0 46.109u 1 46.11u 0 46.111u 1 46.112u 0 46.113u 1 46.114u 0
+ 46.115u 1 46.116u 0 46.117u 1 46.118u 0 46.119u 1 46.12u 0 46.121u 1 46.122u 0 46.123u 1
+ 46.124u 0 46.125u 1 46.126u 0 46.127u 1 46.128u 0 46.129u 1 46.13u 0 46.131u 1 46.132u 0
+ 46.133u 1 46.134u 0 46.135u 1 46.136u 0 46.137u 1 46.138u 0 46.139u 1 46.14u 0 46.141u 1
+ 46.142u 0 46.143u 1 46.144u 0 46.145u 1 46.146u 0 46.147u 1 46.148u 0 46.149u 1 46.15u 0
+ 46.151u 1 46.152u 0 46.153u 1 46.154u 0 46.155u 1 46.156u 0 46.157u 1 46.158u 0 46.159u 1
+ 46.16u 0 46.161u 1 46.162u 0 46.163u 1 46.164u 0 46.165u 1 46.166u 0 46.167u 1 46.168u 0
+ 46.169u 1 46.17u 0 46.171u 1 46.172u 0 46.173u 1 46.174u 0 46.175u 1 46.176u 0 46.177u 1
+ 46.178u 0 46.179u 1 46.18u 0 46.181u 1 46.182u 0 46.183u 1 46.184u 0 46.185u 1 46.186u 0
+ 46.187u 1 46.188u 0 46.189u 1 46.19u 0 46.191u 1 46.192u 0 46.193u 1 46.194u 0 46.195u 1
+ 46.196u 0 46.197u 1 46.198u 0 46.199u 1 46.2u 0 46.201u 1 46.202u 0 46.203u 1 46.204u 0
+ 46.205u 1 46.206u 0 46.207u 1 46.208u 0 46.209u 1 46.21u 0 46.211u 1 46.212u 0 46.213u 1
+ 46.214u 0 46.215u 1 46.216u 0 46.217u 1 46.218u 0 46.219u 1 46.22u 0 46.221u 1 46.222u 0
+ 46.223u 1 46.224u 0 46.225u 1 46.226u 0 46.227u 1 46.228u 0 46.229u 1 46.23u 0 46.231u 1
+ 46.232u 0 46.233u 1 46.234u 0 46.235u 1 46.236u 0 46.237u 1 46.238u 0 46.239u 1 46.24u 0
+ 46.241u 1 46.242u 0 46.243u 1 46.244u 0 46.245u 1 46.246u 0 46.247u 1 46.248u 0 46.249u 1
+ 46.25u 0 46.251u 1 46.252u 0 46.253u 1 46.254u 0 46.255u 1 46.256u 0 46.257u 1 46.258u 0
+ 46.259u 1 46.26u 0 46.261u 1 46.262u 0 46.263u 1 46.264u 0 46.265u 1 46.266u 0 46.267u 1
+ 46.268u 0 46.269u 1 46.27u 0 46.271u 1 46.272u 0 46.273u 1 46.274u 0 46.275u 1 46.276u 0
+ 46.277u 1 46.278u 0 46.279u 1 46.28u 0 46.281u 1 46.282u 0 46.283u 1 46.284u 0 46.285u 1
+ 46.286u 0 46.287u 1 46.288u 0 46.289u 1 46.29u 0 46.291u 1 46.292u 0 46.293u 1 46.294u 0
+ 46.295u 1 46.296u 0 46.297u 1 46.298u 0 46.299u 1 46.3u 0 46.301u 1 46.302u 0 46.303u 1
+ 46.304u 0 46.305u 1 46.306u 0 46.307u 1 46.308u 0 46.309u 1 46.31u 0 46.311u 1 46.312u 0
+ 46.313u 1 46.314u 0 46.315u 1 46.316u 0 46.317u 1 46.318u 0 46.319u 1 46.32u 0 46.321u 1
+ 46.322u 0 46.323u 1 46.324u 0 46.325u 1 46.326u 0 46.327u 1 46.328u 0 46.329u 1 46.33u 0
+ 46.331u 1 46.332u 0 46.333u 1 46.334u 0 46.335u 1 46.336u 0 46.337u 1 46.338u 0 46.339u 1
+ 46.34u 0 46.341u 1 46.342u 0 46.343u 1 46.344u 0 46.345u 1 46.346u 0 46.347u 1 46.348u 0
+ 46.349u 1 46.35u 0 46.351u 1 46.352u 0 46.353u 1 46.354u 0 46.355u 1 46.356u 0 46.357u 1
+ 46.358u 0 46.359u 1 46.36u 0 46.361u 1 46.362u 0 46.363u 1 46.364u 0 46.365u 1 46.366u 0
+ 46.367u 1 46.368u 0 46.369u 1 46.37u 0 46.371u 1 46.372u 0 46.373u 1 46.374u 0 46.375u 1
+ 46.376u 0 46.377u 1 46.378u 0 46.379u 1 46.38u 0 46.381u 1 46.382u 0 46.383u 1 46.384u 0
+ 46.385u 1 46.386u 0 46.387u 1 46.388u 0 46.389u 1 46.39u 0 46.391u 1 46.392u 0 46.393u 1
+ 46.394u 0 46.395u 1 46.396u 0 46.397u 1 46.398u 0 46.399u 1 46.4u 0 46.401u 1 46.402u 0
+ 46.403u 1 46.404u 0 46.405u 1 46.406u 0 46.407u 1 46.408u 0 46.409u 1 46.41u 0 46.411u 1
+ 46.412u 0 46.413u 1 46.414u 0 46.415u 1 46.416u 0 46.417u 1 46.418u 0 46.419u 1 46.42u 0
+ 46.421u 1 46.422u 0 46.423u 1 46.424u 0 46.425u 1 46.426u 0 46.427u 1 46.428u 0 46.429u 1
+ 46.43u 0 46.431u 1 46.432u 0 46.433u 1 46.434u 0 46.435u 1 46.436u 0 46.437u 1 46.438u 0
+ 46.439u 1 46.44u 0 46.441u 1 46.442u 0 46.443u 1 46.444u 0 46.445u 1 46.446u 0 46.447u 1
+ 46.448u 0 46.449u 1 46.45u 0 46.451u 1 46.452u 0 46.453u 1 46.454u 0 46.455u 1 46.456u 0
+ 46.457u 1 46.458u 0 46.459u 1 46.46u 0 46.461u 1 46.462u 0 46.463u 1 46.464u 0 46.465u 1
+ 46.466u 0 46.467u 1 46.468u 0 46.469u 1 46.47u 0 46.471u 1 46.472u 0 46.473u 1 46.474u 0
+ 46.475u 1 46.476u 0 46.477u 1 46.478u 0 46.479u 1 46.48u 0 46.481u 1 46.482u 0 46.483u 1
+ 46.484u 0 46.485u 1 46.486u 0 46.487u 1 46.488u 0 46.489u 1 46.49u 0 46.491u 1 46.492u 0
+ 46.493u 1 46.494u 0 46.495u 1 46.496u 0 46.497u 1 46.498u 0 46.499u 1 46.5u 0 46.501u 1
+ 46.502u 0 46.503u 1 46.504u 0 46.505u 1 46.506u 0 46.507u 1 46.508u 0 46.509u 1 46.51u 0
+ 46.511u 1 46.512u 0 46.513u 1 46.514u 0 46.515u 1 46.516u 0 46.517u 1 46.518u 0 46.519u 1
+ 46.52u 0 46.521u 1 46.522u 0 46.523u 1 46.524u 0 46.525u 1 46.526u 0 46.527u 1 46.528u 0
+ 46.529u 1 46.53u 0 46.531u 1 46.532u 0 46.533u 1 46.534u 0 46.535u 1 46.536u 0 46.537u 1
+ 46.538u 0 46.539u 1 46.54u 0 46.541u 1 46.542u 0 46.543u 1 46.544u 0 46.545u 1 46.546u 0
+ 46.547u 1 46.548u 0 46.549u 1 46.55u 0 46.551u 1 46.552u 0 46.553u 1 46.554u 0 46.555u 1
+ 46.556u 0 46.557u 1 46.558u 0 46.559u 1 46.56u 0 46.561u 1 46.562u 0 46.563u 1 46.564u 0
+ 46.565u 1 46.566u 0 46.567u 1 46.568u 0 46.569u 1 46.57u 0 46.571u 1 46.572u 0 46.573u 1
+ 46.574u 0 46.575u 1 46.576u 0 46.577u 1 46.578u 0 46.579u 1 46.58u 0 46.581u 1 46.582u 0
+ 46.583u 1 46.584u 0 46.585u 1 46.586u 0 46.587u 1 46.588u 0 46.589u 1 46.59u 0 46.591u 1
+ 46.592u 0 46.593u 1 46.594u 0 46.595u 1 46.596u 0 46.597u 1 46.598u 0 46.599u 1 46.6u 0
+ 46.601u 1 46.602u 0 46.603u 1 46.604u 0 46.605u 1 46.606u 0 46.607u 1 46.608u 0 46.609u 1
+ 46.61u 0 46.611u 1 46.612u 0 46.613u 1 46.614u 0 46.615u 1 46.616u 0 46.617u 1 46.618u 0
+ 46.619u 1 46.62u 0 46.621u 1 46.622u 0 46.623u 1 46.624u 0 46.625u 1 46.626u 0 46.627u 1
+ 46.628u 0 46.629u 1 46.63u 0 46.631u 1 46.632u 0 46.633u 1 46.634u 0 46.635u 1 46.636u 0
+ 46.637u 1 46.638u 0 46.639u 1 46.64u 0 46.641u 1 46.642u 0 46.643u 1 46.644u 0 46.645u 1
+ 46.646u 0 46.647u 1 46.648u 0 46.649u 1 46.65u 0 46.651u 1 46.652u 0 46.653u 1 46.654u 0
+ 46.655u 1 46.656u 0 46.657u 1 46.658u 0 46.659u 1 46.66u 0 46.661u 1 46.662u 0 46.663u 1
+ 46.664u 0 46.665u 1 46.666u 0 46.667u 1 46.668u 0 46.669u 1 46.67u 0 46.671u 1 46.672u 0
+ 46.673u 1 46.674u 0 46.675u 1 46.676u 0 46.677u 1 46.678u 0 46.679u 1 46.68u 0 46.681u 1
+ 46.682u 0 46.683u 1 46.684u 0 46.685u 1 46.686u 0 46.687u 1 46.688u 0 46.689u 1 46.69u 0
+ 46.691u 1 46.692u 0 46.693u 1 46.694u 0 46.695u 1 46.696u 0 46.697u 1 46.698u 0 46.699u 1
+ 46.7u 0 46.701u 1 46.702u 0 46.703u 1 46.704u 0 46.705u 1 46.706u 0 46.707u 1 46.708u 0
+ 46.709u 1 46.71u 0 46.711u 1 46.712u 0 46.713u 1 46.714u 0 46.715u 1 46.716u 0 46.717u 1
+ 46.718u 0 46.719u 1 46.72u 0 46.721u 1 46.722u 0 46.723u 1 46.724u 0 46.725u 1 46.726u 0
+ 46.727u 1 46.728u 0 46.729u 1 46.73u 0 46.731u 1 46.732u 0 46.733u 1 46.734u 0 46.735u 1
+ 46.736u 0 46.737u 1 46.738u 0 46.739u 1 46.74u 0 46.741u 1 46.742u 0 46.743u 1 46.744u 0
+ 46.745u 1 46.746u 0 46.747u 1 46.748u 0 46.749u 1 46.75u 0 46.751u 1 46.752u 0 46.753u 1
+ 46.754u 0 46.755u 1 46.756u 0 46.757u 1 46.758u 0 46.759u 1 46.76u 0 46.761u 1 46.762u 0
+ 46.763u 1 46.764u 0 46.765u 1 46.766u 0 46.767u 1 46.768u 0 46.769u 1 46.77u 0 46.771u 1
+ 46.772u 0 46.773u 1 46.774u 0 46.775u 1 46.776u 0 46.777u 1 46.778u 0 46.779u 1 46.78u 0
+ 46.781u 1 46.782u 0 46.783u 1 46.784u 0 46.785u 1 46.786u 0 46.787u 1 46.788u 0 46.789u 1
+ 46.79u 0 46.791u 1 46.792u 0 46.793u 1 46.794u 0 46.795u 1 46.796u 0 46.797u 1 46.798u 0
+ 46.799u 1 46.8u 0 46.801u 1 46.802u 0 46.803u 1 46.804u 0 46.805u 1 46.806u 0 46.807u 1
+ 46.808u 0 46.809u 1 46.81u 0 46.811u 1 46.812u 0 46.813u 1 46.814u 0 46.815u 1 46.816u 0
+ 46.817u 1 46.818u 0 46.819u 1 46.82u 0 46.821u 1 46.822u 0 46.823u 1 46.824u 0 46.825u 1
+ 46.826u 0 46.827u 1 46.828u 0 46.829u 1 46.83u 0 46.831u 1 46.832u 0 46.833u 1 46.834u 0
+ 46.835u 1 46.836u 0 46.837u 1 46.838u 0 46.839u 1 46.84u 0 46.841u 1 46.842u 0 46.843u 1
+ 46.844u 0 46.845u 1 46.846u 0 46.847u 1 46.848u 0 46.849u 1 46.85u 0 46.851u 1 46.852u 0
+ 46.853u 1 46.854u 0 46.855u 1 46.856u 0 46.857u 1 46.858u 0 46.859u 1 46.86u 0 46.861u 1
+ 46.862u 0 46.863u 1 46.864u 0 46.865u 1 46.866u 0 46.867u 1 46.868u 0 46.869u 1 46.87u 0
+ 46.871u 1 46.872u 0 46.873u 1 46.874u 0 46.875u 1 46.876u 0 46.877u 1 46.878u 0 46.879u 1
+ 46.88u 0 46.881u 1 46.882u 0 46.883u 1 46.884u 0 46.885u 1 46.886u 0 46.887u 1 46.888u 0
+ 46.889u 1 46.89u 0 46.891u 1 46.892u 0 46.893u 1 46.894u 0 46.895u 1 46.896u 0 46.897u 1
+ 46.898u 0 46.899u 1 46.9u 0 46.901u 1 46.902u 0 46.903u 1 46.904u 0 46.905u 1 46.906u 0
+ 46.907u 1 46.908u 0 46.909u 1 46.91u 0 46.911u 1 46.912u 0 46.913u 1 46.914u 0 46.915u 1
+ 46.916u 0 46.917u 1 46.918u 0 46.919u 1 46.92u 0 46.921u 1 46.922u 0 46.923u 1 46.924u 0
+ 46.925u 1 46.926u 0 46.927u 1 46.928u 0 46.929u 1 46.93u 0 46.931u 1 46.932u 0 46.933u 1
+ 46.934u 0 46.935u 1 46.936u 0 46.937u 1 46.938u 0 46.939u 1 46.94u 0 46.941u 1 46.942u 0
+ 46.943u 1 46.944u 0 46.945u 1 46.946u 0 46.947u 1 46.948u 0 46.949u 1 46.95u 0 46.951u 1
+ 46.952u 0 46.953u 1 46.954u 0 46.955u 1 46.956u 0 46.957u 1 46.958u 0 46.959u 1 46.96u 0
+ 46.961u 1 46.962u 0 46.963u 1 46.964u 0 46.965u 1 46.966u 0 46.967u 1 46.968u 0 46.969u 1
+ 46.97u 0 46.971u 1 46.972u 0 46.973u 1 46.974u 0 46.975u 1 46.976u 0 46.977u 1 46.978u 0
+ 46.979u 1 46.98u 0 46.981u 1 46.982u 0 46.983u 1 46.984u 0 46.985u 1 46.986u 0 46.987u 1
+ 46.988u 0 46.989u 1 46.99u 0 46.991u 1 46.992u 0 46.993u 1 46.994u 0 46.995u 1 46.996u 0
+ 46.997u 1 46.998u 0 46.999u 1 47u 0)
Rwake wake 0 1k
