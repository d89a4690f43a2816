.subckt tg_s1n A B CTRL CTRLB VDD VSS
* below 300 ohm over 0.55 to 1.25 V at ss, 1.62 V, -20 C
xn A CTRL B VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp A CTRLB B VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
.ends tg_s1n

.subckt tg_s1t A B CTRL CTRLB VDD VSS
xn A CTRL B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp A CTRLB B VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends tg_s1t

.subckt tg_s2 A B CTRL CTRLB VDD VSS
* small, so that its leakage and charge on the top plate stay low
xn A CTRL B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp A CTRLB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tg_s2

.subckt tg_s3 A B CTRL CTRLB VDD VSS
xn A CTRL B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp A CTRLB B VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends tg_s3

.subckt tg_s4 A B CTRL CTRLB VDD VSS
xn A CTRL B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp A CTRLB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends tg_s4
