delay of lp_sa_deq on the schematic with each leakage cut, 100 mV input
.include corner.inc

* lp_sa_deq as ledger_pair/cells.py draws it, less the dummies on the rails,
* with the footer and inverter PMOS lengths as parameters
.subckt sa_plain bl blb sae pd q qb vdd vss lfoot=0.2u linv=0.13u
Xmph vv pd vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=8
Xmp1 so sae bl vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmp3 sob sae blb vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmp0 so sob vv vdd sg13_lv_pmos w=1.2u l=0.26u ng=4
Xmp2 sob so vv vdd sg13_lv_pmos w=1.2u l=0.26u ng=4
Xmn1 so sob sm vss sg13_lv_nmos w=2u l=0.26u ng=4
Xmn3 sob so smb vss sg13_lv_nmos w=2u l=0.26u ng=4
Xmn4 sm sae vss vss sg13_lv_nmos w=2u l={lfoot} ng=4
Xmn5 smb sae vss vss sg13_lv_nmos w=2u l={lfoot} ng=4
Xmp4a sm sae so vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xmp4b smb sae sob vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xmpq q sob vdd vdd sg13_lv_pmos w=1u l={linv} ng=2
Xmnq q sob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmpqb qb so vdd vdd sg13_lv_pmos w=1u l={linv} ng=2
Xmnqb qb so vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends sa_plain

* a sleep NMOS under each footer, on while PD is low
.subckt sa_sleep bl blb sae pd q qb vdd vss wsleep=2u ngsleep=4
Xmph vv pd vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=8
Xmp1 so sae bl vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmp3 sob sae blb vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmp0 so sob vv vdd sg13_lv_pmos w=1.2u l=0.26u ng=4
Xmp2 sob so vv vdd sg13_lv_pmos w=1.2u l=0.26u ng=4
Xmn1 so sob sm vss sg13_lv_nmos w=2u l=0.26u ng=4
Xmn3 sob so smb vss sg13_lv_nmos w=2u l=0.26u ng=4
Xmn4 sm sae tail vss sg13_lv_nmos w=2u l=0.2u ng=4
Xmn5 smb sae tailb vss sg13_lv_nmos w=2u l=0.2u ng=4
Xms tail pdb vss vss sg13_lv_nmos w={wsleep} l=0.13u ng={ngsleep}
Xmsb tailb pdb vss vss sg13_lv_nmos w={wsleep} l=0.13u ng={ngsleep}
Bpdb pdb vss V = v(vdd, vss) - v(pd, vss)
Xmp4a sm sae so vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xmp4b smb sae sob vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xmpq q sob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmnq q sob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmpqb qb so vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmnqb qb so vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends sa_sleep

* the inverter PMOS behind the header, on VV
.subckt sa_behind bl blb sae pd q qb vdd vss
Xmph vv pd vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=8
Xmp1 so sae bl vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmp3 sob sae blb vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmp0 so sob vv vdd sg13_lv_pmos w=1.2u l=0.26u ng=4
Xmp2 sob so vv vdd sg13_lv_pmos w=1.2u l=0.26u ng=4
Xmn1 so sob sm vss sg13_lv_nmos w=2u l=0.26u ng=4
Xmn3 sob so smb vss sg13_lv_nmos w=2u l=0.26u ng=4
Xmn4 sm sae vss vss sg13_lv_nmos w=2u l=0.2u ng=4
Xmn5 smb sae vss vss sg13_lv_nmos w=2u l=0.2u ng=4
Xmp4a sm sae so vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xmp4b smb sae sob vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xmpq q sob vv vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmnq q sob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xmpqb qb so vv vdd sg13_lv_pmos w=1u l=0.13u ng=2
Xmnqb qb so vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends sa_behind

.param tfire=300p tedge=20p vdiff=0.1

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vsae sae 0 PWL(0 0 {tfire} 0 {tfire + tedge} {vdd})
Vbl bl 0 {vdd}
Vblb blb 0 {vdd - vdiff}

Xbase bl blb sae pd q_base qb_base vdd vss sa_plain
Xfoot13 bl blb sae pd q_foot13 qb_foot13 vdd vss sa_plain lfoot=0.13u
Xfoot26 bl blb sae pd q_foot26 qb_foot26 vdd vss sa_plain lfoot=0.26u
Xinv18 bl blb sae pd q_inv18 qb_inv18 vdd vss sa_plain linv=0.18u
Xinv26 bl blb sae pd q_inv26 qb_inv26 vdd vss sa_plain linv=0.26u
Xsleep1 bl blb sae pd q_sleep1 qb_sleep1 vdd vss sa_sleep wsleep=1u ngsleep=2
Xsleep2 bl blb sae pd q_sleep2 qb_sleep2 vdd vss sa_sleep wsleep=2u ngsleep=4
Xsleep4 bl blb sae pd q_sleep4 qb_sleep4 vdd vss sa_sleep wsleep=4u ngsleep=8
Xbehind bl blb sae pd q_behind qb_behind vdd vss sa_behind
Cq_base q_base 0 10f
Cqb_base qb_base 0 10f
Cq_foot13 q_foot13 0 10f
Cqb_foot13 qb_foot13 0 10f
Cq_foot26 q_foot26 0 10f
Cqb_foot26 qb_foot26 0 10f
Cq_inv18 q_inv18 0 10f
Cqb_inv18 qb_inv18 0 10f
Cq_inv26 q_inv26 0 10f
Cqb_inv26 qb_inv26 0 10f
Cq_sleep1 q_sleep1 0 10f
Cqb_sleep1 qb_sleep1 0 10f
Cq_sleep2 q_sleep2 0 10f
Cqb_sleep2 qb_sleep2 0 10f
Cq_sleep4 q_sleep4 0 10f
Cqb_sleep4 qb_sleep4 0 10f
Cq_behind q_behind 0 10f
Cqb_behind qb_behind 0 10f

.control
* BL is above BLB, so SOB falls and Q rises. The read counts only while QB
* is still below 10% of VDD.
tran 1p 1.3n
let half = vdd / 2
let low = vdd / 10
meas tran t_sae when v(sae) = half rise=1
foreach variant base foot13 foot26 inv18 inv26 sleep1 sleep2 sleep4 behind
  let t_q = -1
  meas tran t_q when v(q_{$variant}) = half rise=1
  if t_q < 0
    echo delay: $variant never reads
    quit 1
  end
  meas tran qb_at find v(qb_{$variant}) at=$&t_q
  if qb_at >= low
    echo delay: $variant reads both outputs high
    quit 1
  end
  let delay = 1e12 * (t_q - t_sae)
  echo delay_{$variant}_ps = $&delay
end
.endc
.end
