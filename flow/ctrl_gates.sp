baoslew_ctrl gates on the kit's transistors, en released twice
.include models.spice
.include ../baoslew_ctrl.spice
.option seed=1
.temp 27

vdd vdd 0 1.8
vss vss 0 0
vclk clk 0 pulse(0 1.8 0 0.5n 0.5n 399.5n 1u)
* en released between frames, dropped inside an amplify phase, released again in a sample phase
ven en 0 pwl(0 0 2.3u 0 2.3005u 1.8 12.2u 1.8 12.2005u 0 14.6u 0 14.6005u 1.8)
xctrl clk en run valid vdd vss baoslew_ctrl
crun run 0 5f
cvalid valid 0 5f

.save v(clk) v(en) v(run) v(valid)
.tran 0.5n 23u

.control
set num_threads=1
run
meas tran run_high_early max v(run) from=0 to=8.3u
meas tran valid_high_early max v(valid) from=0 to=8.3u
meas tran run_rise when v(run)=0.9 rise=1
meas tran valid_rise when v(valid)=0.9 rise=1
meas tran run_drop when v(run)=0.9 fall=1
meas tran valid_drop when v(valid)=0.9 fall=1
meas tran run_rise_again when v(run)=0.9 rise=2
meas tran valid_rise_again when v(valid)=0.9 rise=2
* frames from the first rising clk edge after each release of en (3 us and 15 us)
let run_frames = (run_rise - 3u) / 1u
let valid_frames = (valid_rise - 3u) / 1u
let run_frames_again = (run_rise_again - 15u) / 1u
let valid_frames_again = (valid_rise_again - 15u) / 1u
let run_drop_ns = (run_drop - 12.2u) / 1n
let valid_drop_ns = (valid_drop - 12.2u) / 1n
echo "run_high_early = $&run_high_early"
echo "valid_high_early = $&valid_high_early"
echo "run_frames = $&run_frames"
echo "valid_frames = $&valid_frames"
echo "run_drop_ns = $&run_drop_ns"
echo "valid_drop_ns = $&valid_drop_ns"
echo "run_frames_again = $&run_frames_again"
echo "valid_frames_again = $&valid_frames_again"
.endc
.end
