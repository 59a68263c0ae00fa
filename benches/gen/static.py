"""Generator of benches/static.sp. Run from the project root: python3 benches/gen/static.py. The deck is generated: edit here."""
stages = ['M1'] + [str(k) for k in range(8)]
# path A: (share/out phase, precharge phase); path B adds 2 to each index
snA = {'M1': 'Q0', '0': 'Q1', '1': 'Q2', '2': 'Q3', '3': 'Q0', '4': 'Q1', '5': 'Q2', '6': 'Q3', '7': 'H0'}
pcA = {'M1': 'H1', '0': 'H2', '1': 'H3', '2': 'H0', '3': 'H1', '4': 'H2', '5': 'H3', '6': 'H0', '7': 'Q2'}
def plus2(ph):
    return ph[0] + str((int(ph[1]) + 2) % 4)
L = []
A = L.append
A('* static: DNL/INL ramp of the capacitor array alone (jj_array), ideal phases, ideal references')
A('*')
A('* Ideal quarter phases Q0..Q3 and bridged phases H0..H3 of the period 2T (T = 1/fclk), 50 ps edges,')
A('* 150 ps gaps between the 50% points; the stage drives follow the interface table (path B = path A')
A('* phases + 2). Each stage\'s PH/PL is its precharge window ANDed with bit k (or not bit k) of the word')
A('* that this path\'s unit serves in that window: the bit changes half a period before the window opens.')
A('* VRT/VRB are ideal 0.27/0.10 V at every corner; 80 fF on OUTP and OUTN stand for the driver gate.')
A('*')
A('* Word n (n = 0, 1, ...; even n on path A) precharges stage s from quarter boundary 2n+s+2 (stage 7:')
A('* 2n+s+3) and is on the output from boundary 2n+12 to 2n+14 (T = 1/fclk: boundary j at j T/2).')
A('* Words 0..NLEAD-1, then NPER words per code, carry codes 0, 1, ..., 255. With a = Cu/(Cu + Cout)')
A('* about 0.77 the level of the k-th word after a 1-LSB step is (1-a)^k LSB short: NPER = 4 leaves')
A('* (0.23)^3 = 0.012 LSB on the last path-A word and (0.23)^4 = 0.003 LSB on the last path-B word; a')
A('* ramp moves every level by the same fraction of its own step, so DNL moves by that fraction of its')
A('* change only (< 0.005 LSB).')
A('* TSTR (default 0) lengthens quarters Q0 and Q2, the precharge quarters of stage 7 (paths B and A),')
A('* by TSTR each (review R2: the ramp with stage 7\'s precharge 1 ns longer must give the same DNL);')
A('* the word period is then T + TSTR and boundary j sits at floor(j/2) (T + TSTR) + (j mod 2)(T/2 + TSTR).')
A('* Writes levels.txt in the run folder: 256 lines "code vA vB", each the mean of v(OUTP)-v(OUTN) over')
A('* the out window (H0/H2, 50% to 50%) of the code\'s last path-A and last path-B word.')
A('.include spice/array.spice')
A('.include benches/include/options.spice')
A('')
A('.param NLEAD=8 NPER=4 NCODE=256')
A('.param TSTR=0')
A('.param TW={1/fclk} TG=150p TR=50p TP={TW+TSTR}')
A('.csparam TW={1/fclk}')
A('.csparam TP={1/fclk+TSTR}')
A('.csparam TG=150p')
A('.csparam NLEAD={NLEAD}')
A('.csparam NPER={NPER}')
A('.csparam NCODE={NCODE}')
A('.param TSTOP={(NLEAD + NPER*NCODE + 7)*TP}')
A('.csparam TSTOP={(NLEAD + NPER*NCODE + 7)*(1/fclk+TSTR)}')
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
A('* code = min(255, max(0, floor((n - NLEAD)/NPER))); bit k = floor(code/2^k) - 2 floor(code/2^(k+1))')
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
        code = f'min(NCODE-1,max(0,floor(({n}-NLEAD)/NPER)))'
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
A('save v(OUTP) v(OUTN)')
A('* uic: no operating point (floating tops; the lead-in words settle them); max step 1 ns: the levels are flat between\n* edges, and the source edges are breakpoints. Measured: about 100 time points a word, 3.3 iterations a point')
A('tran 20p $&TSTOP 0 1n uic')
A('let vd = v(OUTP) - v(OUTN)')
A('linearize vd')
A('let dt = time[1] - time[0]')
A('let nt = length(time)')
A('let code = 0')
A('let bad = 0')
A('while code < NCODE')
A('  let na = NLEAD + NPER*code + NPER - 2')
A('  let ia1 = ceil(((na + 6)*TP + TG/2)/dt)')
A('  let ia2 = floor(((na + 7)*TP - TG/2)/dt)')
A('  let ib1 = ia1 + floor(TP/dt + 0.5)')
A('  let ib2 = ia2 + floor(TP/dt + 0.5)')
A('  if ib2 >= nt')
A('    let bad = bad + 1')
A('    break')
A('  end')
A('  let va = mean(vd[ia1,ia2])')
A('  let vb = mean(vd[ib1,ib2])')
A('  if code = 0')
A('    echo $&code $&va $&vb > levels.txt')
A('  else')
A('    echo $&code $&va $&vb >> levels.txt')
A('  end')
A('  let code = code + 1')
A('end')
A('echo static_codes_written = $&code')
A('echo static_window_misses = $&bad')
A('.endc')
A('.end')
L.insert(1, '* Generated by benches/gen/static.py: edit there, not here.')
open('benches/static.sp', 'w').write('\n'.join(L) + '\n')
