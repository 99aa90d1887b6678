* ringing check: 0.4 us exponential recovery from each edge

* known output waveform
VOUT vout 0 pwl(0 1.40 10u 1.40 10.1u 1.20 10.14u 1.218081 10.18u 1.234441 10.22u 1.249245
+ 10.26u 1.262639 10.3u 1.274759 10.34u 1.285726 10.38u 1.295649 10.42u 1.304627 10.46u 1.312752
+ 10.5u 1.320103 10.54u 1.326754 10.58u 1.332773 10.62u 1.338219 10.66u 1.343147 10.7u 1.347605
+ 10.74u 1.351640 10.78u 1.355290 10.82u 1.358593 10.86u 1.361582 10.9u 1.364286 10.94u 1.366733
+ 10.98u 1.368947 11.02u 1.370951 11.06u 1.372764 11.1u 1.374404 11.14u 1.375888 11.18u 1.377231
+ 11.22u 1.378446 11.26u 1.379546 11.3u 1.380540 11.34u 1.381441 11.38u 1.382255 11.42u 1.382992
+ 11.46u 1.383659 11.5u 1.384262 11.54u 1.384808 11.58u 1.385303 11.62u 1.385750 11.66u 1.386154
+ 11.7u 1.386520 11.74u 1.386851 11.78u 1.387151 11.82u 1.387422 11.86u 1.387667 11.9u 1.387889
+ 11.94u 1.388090 11.98u 1.388272 12.02u 1.388436 12.06u 1.388585 12.1u 1.388720 12.14u 1.388842
+ 12.18u 1.388952 12.22u 1.389052 12.26u 1.389142 12.3u 1.389224 12.34u 1.389297 12.38u 1.389364
+ 12.42u 1.389425 12.46u 1.389480 12.5u 1.389529 12.54u 1.389574 12.58u 1.389614 12.62u 1.389651
+ 12.66u 1.389684 12.7u 1.389714 12.74u 1.389742 12.78u 1.389766 12.82u 1.389788 12.86u 1.389809
+ 12.9u 1.389827 12.94u 1.389843 12.98u 1.389858 13.02u 1.389872 13.06u 1.389884 13.1u 1.389895
+ 31u 1.39 31.1u 1.55 31.14u 1.535726 31.18u 1.522810 31.22u 1.511123 31.26u 1.500548
+ 31.3u 1.490980 31.34u 1.482322 31.38u 1.474488 31.42u 1.467399 31.46u 1.460985 31.5u 1.455182
+ 31.54u 1.449931 31.58u 1.445179 31.62u 1.440880 31.66u 1.436990 31.7u 1.433470 31.74u 1.430284
+ 31.78u 1.427403 31.82u 1.424795 31.86u 1.422435 31.9u 1.420300 31.94u 1.418368 31.98u 1.416620
+ 32.02u 1.415039 32.06u 1.413608 32.1u 1.412313 32.14u 1.411141 32.18u 1.410081 32.22u 1.409122
+ 32.26u 1.408253 32.3u 1.407468 32.34u 1.406757 32.38u 1.406114 32.42u 1.405532 32.46u 1.405006
+ 32.5u 1.404530 32.54u 1.404099 32.58u 1.403709 32.62u 1.403356 32.66u 1.403036 32.7u 1.402747
+ 32.74u 1.402486 32.78u 1.402249 32.82u 1.402035 32.86u 1.401842 32.9u 1.401666 32.94u 1.401508
+ 32.98u 1.401364 33.02u 1.401234 33.06u 1.401117 33.1u 1.401011 33.14u 1.400915 33.18u 1.400827
+ 33.22u 1.400749 33.26u 1.400677 33.3u 1.400613 33.34u 1.400555 33.38u 1.400502 33.42u 1.400454
+ 33.46u 1.400411 33.5u 1.400372 33.54u 1.400336 33.58u 1.400304 33.62u 1.400275 33.66u 1.400249
+ 33.7u 1.400226 33.74u 1.400204 33.78u 1.400185 33.82u 1.400167 33.86u 1.400151 33.9u 1.400137
+ 33.94u 1.400124 33.98u 1.400112 34.02u 1.400101 34.06u 1.400092 34.1u 1.400083 52u 1.40)
RLOAD vout 0 1meg

.tran 10n 53u 0 10n

.control
set num_threads=1
run

* set the windows and measure
let load_start = 10u
let unload_start = 31u
let step_end = 52u
.include ../../benches/step_response.ctl
.endc
.end
