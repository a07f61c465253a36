v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* trefa_channel_one.sch   One channel instance, each pin on a net of its name
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {trefa_channel.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -180 -40 0 0 {name=p1 lab=INP_NET}
C {ipin.sym} -180 40 0 0 {name=p2 lab=INN_NET}
C {opin.sym} 180 -40 0 0 {name=p3 lab=OUTP_NET}
C {opin.sym} 180 40 0 0 {name=p4 lab=OUTN_NET}
C {ipin.sym} -120 120 0 0 {name=p5 lab=HPSEL0_NET}
C {ipin.sym} -60 120 0 0 {name=p6 lab=HPSEL1_NET}
C {ipin.sym} 0 120 0 0 {name=p7 lab=SETTLE_NET}
C {ipin.sym} 60 120 0 0 {name=p8 lab=IREF_NET}
C {iopin.sym} 0 -120 0 0 {name=p9 lab=VDD_NET}
C {iopin.sym} 120 120 0 0 {name=p10 lab=VSS_NET}
