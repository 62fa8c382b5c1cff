* sense amplifier input offset
.option num_threads=1

.param span=40m sweep=100n settle=6n period=2n
.param and_level={vdd-0.12} nor_level={vdd-0.35} low_level={vdd-0.55}
.param start2={2*settle+sweep} start3={4*settle+2*sweep}
.param flip={start3+settle+period-0.4n}

* supply and SAE driver
vdd vdd 0 {vdd}
vclock clock_source 0 pulse({vdd} 0 0.5n 50p 50p {period/2-50p} {period})
rclock clock_source clock 1k
xdriver sae clock vdd 0 sg13g2_inv_2
csae sae 0 10f

* input lines
vp source_p 0 pwl(
+ 0 {and_level-span} {settle} {and_level-span} {settle+sweep} {and_level+span}
+ {start2} {nor_level-span} {start2+settle} {nor_level-span} {start2+settle+sweep} {nor_level+span}
+ {start3} {low_level-40m} {flip} {low_level-40m}
+ {flip+50p} {low_level+40m} {flip+period} {low_level+40m}
+ {flip+period+50p} {low_level-40m} {flip+2*period} {low_level-40m}
+ {flip+2*period+50p} {low_level+30m} {flip+3*period} {low_level+30m}
+ {flip+3*period+50p} {low_level-30m})
vn source_n 0 pwl(
+ 0 {and_level} {settle+sweep} {and_level}
+ {start2} {nor_level} {start2+settle+sweep} {nor_level}
+ {start3} {low_level})
rp source_p inp 10k
rn source_n inn 10k
cp inp 0 10f
cn inn 0 10f

* amplifier and output logic load
xamp inp inn sae out outb vdd 0 sense_amp
cout out 0 5f
coutb outb 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(sae) v(inp) v(inn) v(out) v(outb)
tran 5p 240.4n
wrdata offset.txt v(vdd) v(sae) v(inp) v(inn) v(out) v(outb)
.endc
.end
