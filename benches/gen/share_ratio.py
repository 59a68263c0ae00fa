"""Generator of benches/blocks/share_ratio.sp. Run from the project root: python3 benches/gen/share_ratio.py. The deck is generated: edit here."""
stages = ['M1'] + [str(k) for k in range(8)]
# path A: (share/out phase, precharge phase); path B adds 2 to each index
snA = {'M1': 'Q0', '0': 'Q1', '1': 'Q2', '2': 'Q3', '3': 'Q0', '4': 'Q1', '5': 'Q2', '6': 'Q3', '7': 'H0'}
pcA = {'M1': 'H1', '0': 'H2', '1': 'H3', '2': 'H0', '3': 'H1', '4': 'H2', '5': 'H3', '6': 'H0', '7': 'Q2'}
def plus2(ph):
    return ph[0] + str((int(ph[1]) + 2) % 4)
L = []
A = L.append
A('* share_ratio: sharing ratio a of each stage pair (k-1, k) of the array as built (review R1)')
A('*')
A('* The whole jj_array with ideal phases as in benches/static.sp (50 ps edges, 150 ps gaps, VRT/VRB')
A('* ideal 0.27/0.10 V, 80 fF on each output). Path-A words NLEAD+2j (j = 0..16) carry the codes 0, then')
A('* 2^m and 2^(m+1) - 1 for m = 0..7; path-B words the same. For each pair (stage k-1 shares into')
A('* stage k during stage k-1\'s sn quarter) the tops are read in the gap before the share (V1 of stage')
A('* k-1, V2 of stage k) and in the gap after it (Vf of stage k). With Vf = a V1 + (1 - a) V2 + d, where')
A('* d is the switch\'s constant residue, two words that differ in V1 or in V2 give')
A('*     a = (dVf - dV2) / (dV1 - dV2)')
A('* free of d. Codes 0 and 2^k - 1 differ in V1 only (bits below k, k >= 1): that gives a as the weight')
A('* of the partial sum (e1 = a - 1/2); codes 0 and 2^k differ in V2 only (bit k): that gives 1 - a as')
A('* the weight of the stage\'s own bit (e2 = 1/2 - that weight). With equal units both are 0; e in every')
A('* stage gives DNL = -496 e at 127/128 (budget |e| <= 1e-4, 100 ppm: top-plate capacitance equal')
A('* stage to stage within 0.1 fF). Both sides (P, N) of path A are read.')
A('* Prints share_e1_<k>_<side> (k = 1..7), share_e2_<k>_<side> (k = 0..7), in ppm; share_e_max_ppm, the')
A('* largest |e| of the pairs 1..7, and share_e0_ppm, the largest |e2| of the pair (-1, 0), which sets')
A('* only the weight of bit 0 (2 e of one LSB).')
A('.include spice/array.spice')
A('')
A('.param NLEAD=4 NJ=17')
A('.param TSTR=0')
A('.param TW={1/fclk} TG=150p TR=50p TP={TW+TSTR}')
A('.csparam TW={1/fclk}')
A('.csparam TP={1/fclk+TSTR}')
A('.csparam TG=150p')
A('.csparam NLEAD={NLEAD}')
A('.param TSTOP={(NLEAD + 2*NJ + 8)*TP}')
A('.csparam TSTOP={(NLEAD + 2*NJ + 8)*(1/fclk+TSTR)}')
A('')
A('VDD VDD 0 {vdd}')
A('VSS VSS 0 0')
A('VRT VRT 0 0.27')
A('VRB VRB 0 0.10')
A('COUTP OUTP VSS 80f')
A('COUTN OUTN VSS 80f')
A('')
A('* quarter phases Q0..Q3 (2 ns less the gap at 250 MHz) and bridged phases H0..H3 (Qi + gap + Qi+1),')
A('* with complements')
qstart = ['0', 'TW/2+TSTR', 'TP', 'TP+TW/2+TSTR']
qlen = ['TW/2+TSTR', 'TW/2', 'TW/2+TSTR', 'TW/2']
for i in range(4):
    A(f'VQ{i}  Q{i}  0 PULSE(0 {{vdd}} {{{qstart[i]}+TG/2-TR/2}} {{TR}} {{TR}} {{{qlen[i]}-TG-TR}} {{2*TP}})')
    A(f'VQ{i}B Q{i}B 0 PULSE({{vdd}} 0 {{{qstart[i]}+TG/2-TR/2}} {{TR}} {{TR}} {{{qlen[i]}-TG-TR}} {{2*TP}})')
for i in range(4):
    A(f'VH{i}  H{i}  0 PULSE(0 {{vdd}} {{{qstart[i]}+TG/2-TR/2}} {{TR}} {{TR}} {{TP-TG-TR}} {{2*TP}})')
    A(f'VH{i}B H{i}B 0 PULSE({{vdd}} 0 {{{qstart[i]}+TG/2-TR/2}} {{TR}} {{TR}} {{TP-TG-TR}} {{2*TP}})')
A('')
A('* bit k of the word on each path at each stage: BIT_s_p (0 or 1 V). It changes at the start of the')
A('* quarter before that path\'s precharge window (the latch quarter), so only while the window is shut:')
A('* path A word 2m at stage s from boundary 4m+s+1 (stage 7: 4m+s+2), path B word 2m+1 two quarters later.')
A('* j = min(16, floor((n - NLEAD)/2)), m = floor((j-1)/2), r = j - 1 - 2m: code = (1+r) 2^m - r (0 for j <= 0)')
A('* bit k = floor(code/2^k) - 2 floor(code/2^(k+1))')
for st in stages[1:]:
    s_ = int(st)
    sp = s_ + 1 if s_ == 7 else s_
    j0 = sp + 1                   # boundary index of the bit change of path A word 0
    base = f'{j0 // 2}*TP' + ('+TW/2+TSTR' if j0 % 2 else '')
    for p in 'AB':
        if p == 'A':
            n = f'(2*floor((time-({base}))/(2*TP)))'
        else:
            n = f'(2*floor((time-({base})-TP)/(2*TP))+1)'
        jj = f'min(16,floor(({n}-NLEAD)/2))'
        mm = f'floor(({jj}-1)/2)'
        rr = f'({jj}-1-2*{mm})'
        code = f'max(0,floor((1+{rr})*pow(2,{mm})-{rr}+0.01))'
        A(f'BBIT_{st}_{p} BIT_{st}_{p} 0 V = floor({code}/{2**s_}) - 2*floor({code}/{2**(s_+1)})')
A('')
A('* stage drives: SN from its phase; PH = PC window and bit, PL = PC window and not bit')
conn = {}
for st in stages:
    for p in 'AB':
        sn = snA[st] if p == 'A' else plus2(snA[st])
        pc = pcA[st] if p == 'A' else plus2(pcA[st])
        conn[f'SN_{st}_{p}'] = sn
        conn[f'SNB_{st}_{p}'] = sn + 'B'
        if st == 'M1':
            conn[f'PH_{st}_{p}'] = 'VSS'
            conn[f'PHB_{st}_{p}'] = 'VDD'
            conn[f'PL_{st}_{p}'] = pc
            conn[f'PLB_{st}_{p}'] = pc + 'B'
            continue
        A(f'BPH_{st}_{p}  PH_{st}_{p}  0 V = v({pc})*v(BIT_{st}_{p})')
        A(f'BPHB_{st}_{p} PHB_{st}_{p} 0 V = {{vdd}} - v({pc})*v(BIT_{st}_{p})')
        A(f'BPL_{st}_{p}  PL_{st}_{p}  0 V = v({pc})*(1-v(BIT_{st}_{p}))')
        A(f'BPLB_{st}_{p} PLB_{st}_{p} 0 V = {{vdd}} - v({pc})*(1-v(BIT_{st}_{p}))')
        for k in ('PH', 'PHB', 'PL', 'PLB'):
            conn[f'{k}_{st}_{p}'] = f'{k}_{st}_{p}'
A('')
sig = ['SN', 'SNB', 'PH', 'PHB', 'PL', 'PLB']
drives = [conn[f'{s}_{st}_{p}'] for st in stages for p in 'AB' for s in sig]
A('XARR VRT VRB OUTP OUTN')
for i in range(0, 108, 6):
    A('+ ' + ' '.join(drives[i:i + 6]))
A('+ VDD VSS jj_array')
A('')
A('.control')
A('set num_threads=1')
nodes = ' '.join(f'v(xarr.t_{st.lower()}_a_{sd})' for st in stages for sd in 'pn')
A(f'save {nodes}')
A('tran 20p $&TSTOP 0 1n uic')
A('let emax = 0')
A('let e0max = 0')
for k in range(8):
    prev, cur = stages[k], stages[k + 1]
    for sd in 'pn':
        n1 = f'v(xarr.t_{prev.lower()}_a_{sd})'
        n2 = f'v(xarr.t_{cur.lower()}_a_{sd})'
        for kind, jx in (('e1', 2 * k), ('e2', 2 * k + 1)):
            if kind == 'e1' and k == 0:
                continue              # stage -1 always holds VRB: V1 never changes
            for tag, j in (('r', 0), ('x', jx)):
                # word n = NLEAD + 2j; before-share boundary 2n + k + 4, after-share boundary + 1 (T/2 each)
                A(f'let tb = (2*(NLEAD + 2*{j}) + {k} + 4)*TP/2')
                A(f'let ta = tb + TP/2')
                A(f'meas tran v1{tag} find {n1} at=$&tb')
                A(f'meas tran v2{tag} find {n2} at=$&tb')
                A(f'meas tran vf{tag} find {n2} at=$&ta')
            A('let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5')
            A('let eppm = 1e6*eps')
            A(f'echo share_{kind}_{k}_{sd} = $&eppm')
            if k > 0:
                A('if abs(eppm) > emax')
                A('  let emax = abs(eppm)')
                A('end')
            else:
                A('if abs(eppm) > e0max')
                A('  let e0max = abs(eppm)')
                A('end')
A('echo share_e_max_ppm = $&emax')
A('echo share_e0_ppm = $&e0max')
A('.endc')
A('.end')
L.insert(1, '* Generated by benches/gen/share_ratio.py: edit there, not here.')
open('benches/blocks/share_ratio.sp', 'w').write('\n'.join(L) + '\n')
