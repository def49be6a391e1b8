#!/usr/bin/env python3
# DPWM and ramp reference netlist generator

import argparse
import math
from pathlib import Path

N = 'nfet_01v8'
P = 'pfet_01v8_hvt'
PLVT = 'pfet_01v8_lvt'
PRAMP = 'pfet_01v8'

# Half of a ramp source. The array and the full-scale replica take two, the kick and the zero-code replica three.
RAMP_W, RAMP_L, RAMP_NF = 12, 8, 2
UNIT = 'sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6'
STRAP_FF = 0.2


def mos(name, drain, gate, source, body, kind, w, l, note=None, nf=1):
    finger = w / nf
    drains = math.ceil(nf / 2) if nf > 1 else 1
    sources = nf // 2 + 1 if nf > 1 else 1
    ad, as_ = round(finger * 0.29 * drains, 4), round(finger * 0.29 * sources, 4)
    pd, ps = round(2 * (finger + 0.29) * drains, 4), round(2 * (finger + 0.29) * sources, 4)
    line = (f'X{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind} w={w:g} l={l:g}'
            + (f' nf={nf}' if nf > 1 else '')
            + f' ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}')
    if note:
        line += f' $ {note}'
    return line


def switch_fingers(bit):
    # One 0.42 um finger serves up to eight units, so the off bits load the ramp with little junction.
    return max(1, 2 ** bit // 8)


class Netlist:
    def __init__(self):
        self.lines = []

    def add(self, line=''):
        self.lines.append(line)

    def inv(self, name, a, y, wn=0.42, wp=0.84, l=0.15, note=None):
        self.add(mos(name + 'n', y, a, 'VSS', 'VSS', N, wn, l, note))
        self.add(mos(name + 'p', y, a, 'VDD', 'VDD', P, wp, l))

    def tg(self, name, x, y, gate_n, gate_p):
        self.add(mos(name + 'n', x, gate_n, y, 'VSS', N, 0.42, 0.15))
        self.add(mos(name + 'p', x, gate_p, y, 'VDD', P, 0.84, 0.15))

    def nand(self, name, inputs, y, wn=0.84, wp=0.84, note=None):
        node = y
        for i, a in enumerate(inputs):
            below = 'VSS' if i == len(inputs) - 1 else f'{name.lower()}_{i}'
            self.add(mos(f'{name}n{i}', node, a, below, 'VSS', N, wn, 0.15, note if i == 0 else None))
            node = below
        for i, a in enumerate(inputs):
            self.add(mos(f'{name}p{i}', y, a, 'VDD', 'VDD', P, wp, 0.15))

    def nor2(self, name, a, b, y, wn=0.42, wp=1.68):
        self.add(mos(name + 'n1', y, a, 'VSS', 'VSS', N, wn, 0.15))
        self.add(mos(name + 'n2', y, b, 'VSS', 'VSS', N, wn, 0.15))
        self.add(mos(name + 'p1', name.lower() + '_x', a, 'VDD', 'VDD', P, wp, 0.15))
        self.add(mos(name + 'p2', y, b, name.lower() + '_x', 'VDD', P, wp, 0.15))

    def hold(self, name, node):
        # About 8 fF of gate on each storage node. A latch node of 2 fF swings less charge than the transient's
        # charge tolerance, and a coarse step could then flip it unseen.
        self.add(mos(name, 'VSS', node, 'VSS', 'VSS', N, 1, 1))

    def slow_inv(self, name, a, y, note=None):
        # Edges of a few nanoseconds on a kick steering gate, so the kick tapers over several time steps
        self.inv(name, a, y, 0.42, 0.84, 2, note)
        self.hold(name + 'C', y)

    def nor3(self, name, inputs, y, wn=0.42, wp=2.52):
        node = 'VDD'
        for i, a in enumerate(inputs):
            self.add(mos(f'{name}n{i}', y, a, 'VSS', 'VSS', N, wn, 0.15))
            below = y if i == len(inputs) - 1 else f'{name.lower()}_{i}'
            self.add(mos(f'{name}p{i}', below, a, node, 'VDD', P, wp, 0.15))
            node = below

    def latch(self, name, set_, reset, q, qb):
        # reset-dominant NOR latch
        self.nor2(name + 'R', reset, qb, q)
        self.nor2(name + 'S', set_, q, qb)
        self.hold(name + 'HQ', q)
        self.hold(name + 'HQB', qb)

    def phases(self, clock, clock_b, master, slave):
        # Non-overlapping enables for the flip-flops, so a toggle can never race through both latches at once
        self.nor2(master.upper() + 'G', clock_b, slave, master)
        self.nor2(slave.upper() + 'G', clock, master, slave)
        self.inv(master.upper() + 'I', master, master + 'b')
        self.inv(slave.upper() + 'I', slave, slave + 'b')
        self.add(f'Cw_{master} {master} VSS 3f')
        self.add(f'Cw_{slave} {slave} VSS 3f')

    def flop(self, name, d, master, slave, reset, q, qb):
        # The master follows D while the clock is high and the slave takes it at the falling edge. Reset must come
        # with the clock high, which holds for OS in power-down.
        m, mq, mf, s = (f'{name.lower()}_{tag}' for tag in ('m', 'mq', 'mf', 's'))
        self.tg(name + 'TM', d, m, master, master + 'b')
        self.nor2(name + 'GM', m, reset, mq)
        self.inv(name + 'IM', mq, mf)
        self.tg(name + 'TMF', mf, m, master + 'b', master)
        self.tg(name + 'TS', mq, s, slave, slave + 'b')
        self.nor2(name + 'GS', s, reset, q)
        self.inv(name + 'IS', q, qb)
        self.tg(name + 'TSF', qb, s, slave + 'b', slave)
        self.hold(name + 'HM', m)
        self.hold(name + 'HS', s)

    def switch(self, name, drain, gate, fingers, note=None):
        # The kit's nfet_01v8 model fails its parameter check at the ss corner from four fingers of 0.42 um, so
        # wide switches are repeated pairs of fingers.
        parts = [min(2, fingers - start) for start in range(0, fingers, 2)]
        for index, part in enumerate(parts):
            suffix = f'_{index}' if len(parts) > 1 else ''
            self.add(mos(name + suffix, drain, gate, 'VSS', 'VSS', N, round(0.42 * part, 4), 0.15,
                         note if index == 0 else None, part))

    def kick_pair(self, tag, zero, gate, enable):
        # VREF-side current of a pair on the zero-code replica, the kick's mirror diode
        t = tag
        self.source(f'MKT{t}', f'ktb{t}', 1, 'tail reference, half the ramp current')
        self.add(mos(f'MKTD{t}', f'ktb{t}', f'ktb{t}', 'VSS', 'VSS', N, 2, 2))
        if enable == 'VSS':
            self.add(mos(f'MKTS{t}', f'ktail{t}', f'ktb{t}', 'VSS', 'VSS', N, 2, 2, 'tail, half the ramp current'))
        else:
            self.add(mos(f'MKTS{t}', f'ktail{t}', f'ktb{t}', f'kten{t}', 'VSS', N, 2, 2, 'tail, half the ramp current'))
            self.add(mos(f'MKTE{t}', f'kten{t}', enable, 'VSS', 'VSS', N, 2, 0.15, 'tail switch'))
        self.add(mos(f'MKA{t}', gate, 'VREF', f'ktail{t}', 'VSS', N, 2, 0.5, 'its offset moves the kick by 0.05 LSB a sigma'))
        self.add(mos(f'MKB{t}', 'VDD', zero, f'ktail{t}', 'VSS', N, 2, 0.5))
        self.add(mos(f'MKG{t}', gate, gate, 'VDD', 'VDD', PRAMP, 1, 0.5, 'small mirror, so the kick turns on within the one-shot'))
        self.add(mos(f'MKP{t}', gate, 'pdb', 'VDD', 'VDD', P, 0.42, 0.15))
        self.add(f'Cw_{gate} {gate} VSS 3f')

    def kick_outputs(self, name, drain, gate):
        for index in range(3):
            self.add(mos(f'{name}{index}', drain, gate, 'VDD', 'VDD', PRAMP, 1, 0.5,
                         'kick output, 1.5 times the ramp current from three' if index == 0 else None))

    def source(self, name, drain, halves, note=None, gate='VBP'):
        for index in range(halves):
            self.add(mos(f'{name}{index}', drain, gate, 'VDD', 'VDD', PRAMP, RAMP_W, RAMP_L,
                         note if index == 0 else None, RAMP_NF))

    def node_fixed(self, tag, node, reset, note_reset=None):
        # Fixed load of every ramp node: reset switch, the kick switch's junction and the top-plate route
        self.add(mos('MRS' + tag, node, reset, 'VSS', 'VSS', N, 4, 0.15, note_reset))
        self.add(f'Cw_{node} {node} VSS 20f')

    def comparator(self, tag, ramp, trip, bias):
        # Two-stage comparator, the ramp on the output-side gate of an NMOS pair at VREF
        t = tag
        self.add(mos(f'MT{t}', f'tail{t}', bias, 'VSS', 'VSS', N, 2, 2, '2 uA tail'))
        self.add(mos(f'MA1{t}', f'o1n{t}', 'VREF', f'tail{t}', 'VSS', N, 2, 0.5))
        self.add(mos(f'MA2{t}', f'o1{t}', ramp, f'tail{t}', 'VSS', N, 4, 2))
        self.add(mos(f'ML1{t}', f'o1n{t}', f'o1n{t}', 'VDD', 'VDD', PLVT, 4, 2, 'lvt load keeps the pair in saturation at ss_cold'))
        self.add(mos(f'ML2{t}', f'o1{t}', f'o1n{t}', 'VDD', 'VDD', PLVT, 4, 2))
        self.add(mos(f'MO1{t}', f'o1{t}', 'pdb', 'VDD', 'VDD', P, 0.42, 0.15))
        self.add(mos(f'MB{t}', f'o2{t}', f'o1{t}', f'mbs{t}', 'VDD', PLVT, 0.84, 0.35, 'small gate keeps o1 fast'))
        self.add(mos(f'MBP{t}', f'mbs{t}', 'PD', 'VDD', 'VDD', P, 1.68, 0.15, 'cuts the lvt leakage in power-down'))
        self.add(mos(f'MBS{t}', f'o2{t}', bias, 'VSS', 'VSS', N, 1, 2, '1 uA pull-down, only the reset edge is slow'))
        self.add(mos(f'MO2{t}', f'o2{t}', 'PD', 'VSS', 'VSS', N, 0.42, 0.15))
        self.inv(f'IC{t}a', f'o2{t}', f'o3{t}')
        self.inv(f'IC{t}b', f'o3{t}', trip)
        self.add(f'Cw_o1{t} o1{t} VSS 1f')
        self.add(f'Cw_o2{t} o2{t} VSS 1f')

    def bias_diode(self, port):
        self.inv('IPD', 'PD', 'pdb')
        self.add(mos('MBD', port, port, 'VSS', 'VSS', N, 2, 2, 'takes the 2 uA from the bias block'))
        self.add(mos('MBX', port, 'PD', 'VSS', 'VSS', N, 0.42, 0.15))


def dpwm():
    net = Netlist()
    add = net.add
    add('* Capacitor-array DPWM')
    add('* Generated by scripts/gen_dpwm.py')
    add()
    add('.subckt dpwm VDD VSS CLK PD C0 C1 C2 C3 C4 C5 C6 C7 VREF VBP IBD PWM OS ZR')
    add()

    add('* Comparator bias')
    net.bias_diode('IBD')
    add()

    # The one-shot resets everything at the rising CLK edge and its end starts the pulse, so no pulse ever
    # depends on the falling edge. PD holds it high.
    add('* One-shot at the rising CLK edge')
    net.inv('IOD1', 'CLK', 'ckd1', 0.42, 0.42, 2, 'long devices set about 6 ns')
    net.inv('IOD2', 'ckd1', 'ckd2', 0.42, 0.42, 2)
    net.inv('IOD3', 'ckd2', 'ckd3', 0.42, 0.42, 2)
    net.nand('GOS1', ['CLK', 'ckd3'], 'osn')
    net.inv('IOSC', 'osn', 'osc')
    net.nand('GOS2', ['osn', 'pdb'], 'OS', 1.68, 1.68)
    net.inv('IOS', 'OS', 'osb')
    add('Cw_ckd ckd3 VSS 2f')
    add('Cw_os OS VSS 10f')
    add()

    add('* Ramp source')
    net.source('MR', 'ramp', 2, 'L = 8 for matching with the full-scale replica, CLM under 0.2 %')
    net.source('MRD', 'ramp', 1, 'drain of a third half held off, as on the zero-code replica', 'VDD')
    net.kick_outputs('MKO', 'ramp', 'kg')
    add(mos('MKBD', 'VSS', 'ramp', 'VSS', 'VSS', N, 2, 0.5, 'gate of the replica kick pair on ZR, held off'))
    net.node_fixed('', 'ramp', 'rst', 'clears 3.9 pF within the 6 ns one-shot')
    add()

    for k in range(8):
        add(f'* Bit {k}')
        units = 2 ** k
        for j in range(units):
            add(f'XC{k}_{j} ramp b{k} {UNIT}')
        fingers = switch_fingers(k)
        note = f'{fingers} finger{"s" if fingers > 1 else ""} of 0.42/0.15 for {units} unit{"s" if units > 1 else ""}'
        net.switch(f'MS{k}', f'b{k}', f'sel{k}', fingers, note)
        add(f'Cw_b{k} b{k} VSS {STRAP_FF * units:g}f $ bottom-plate strap, {STRAP_FF:g} fF per unit')
        add()

    # The replica carries the ramp's load at code 0: its own source, reset and comparator input, the kick
    # outputs' drains, and each bit's off switch with its strap, without the capacitor in series with them. The
    # ramp carries a dummy of the second kick pair's gate, which the full-scale replica puts on this node.
    add('* Zero-code replica')
    net.source('MZ', 'ZR', 3, '1.5 times the ramp current, the kick current')
    for index in range(3):
        add(mos(f'MKZ{index}', 'ZR', 'VDD', 'VDD', 'VDD', PRAMP, 1, 0.5, 'kick output drain, held off' if index == 0 else None))
    add(mos('MKZC', 'VSS', 'ZR', 'VSS', 'VSS', N, 4, 2, 'comparator input gate, as on the ramp'))
    net.node_fixed('Z', 'ZR', 'OS')
    for k in range(8):
        net.switch(f'MSZ{k}', 'ZR', 'VSS', switch_fingers(k))
    add(f'Cw_zstrap ZR VSS {STRAP_FF * 255:g}f $ the off bits\' straps')
    add()

    # The kick is the VREF-side current of a pair that compares the zero-code replica with VREF, three times
    # mirrored into the ramp. It flows from the one-shot until the replica crosses VREF and then tapers out over a
    # few nanoseconds, so it delivers the charge that the ramp node holds at code 0 and the pulse width is the
    # code's capacitance alone. No logic edge times it, so the kick's charge holds to the time step.
    add('* Kick')
    net.kick_pair('', 'ZR', 'kg', 'VSS')
    add()

    add('* Comparator at VREF')
    net.comparator('M', 'ramp', 'mtrip', 'IBD')
    add()

    # PD sets the array's trip latch and only a clock one-shot clears it, so no pulse starts at PD release.
    add('* Trip latches, cleared by the one-shot')
    net.nor2('LMR', 'osc', 'mqb', 'mq', 1.68, 6.72)
    net.nor3('LMS', ['mtrip', 'PD', 'mq'], 'mqb', 1.68, 10.08)
    net.hold('LMHQ', 'mq')
    net.hold('LMHQB', 'mqb')
    add()

    add('* Pulse and reset')
    # The reset follows the pulse through two more stages, so the trip latch has set before the ramp falls and
    # takes the comparator's output away.
    net.nor2('GPW', 'OS', 'mq', 'pwi', 0.84, 3.36)
    net.inv('IRD1', 'pwi', 'rsd1')
    net.inv('IRD2', 'rsd1', 'rsd2')
    net.inv('IRS', 'rsd2', 'rst', 1.68, 3.36)
    net.inv('IRSB', 'rst', 'rstb', 0.84, 1.68)
    net.inv('IPW1', 'pwi', 'pwb')
    net.inv('IPW2', 'pwb', 'PWM', 0.84, 1.68)
    add('* Wire-load estimates: rst 5 fF, PWM 5 fF')
    add('Cw_rst rst VSS 5f')
    add('Cw_pwm PWM VSS 5f')
    add()

    # Every bottom plate is grounded from the trip to the one-shot, so an off bit starts each ramp with no charge on
    # its floating plate. The plates are let go at the start of the one-shot, while the ramp is still held at
    # ground, because switches still on at the release would load the ramp with the off bits for a while.
    net.inv('IMQN', 'mq', 'mqn', 0.84, 1.68)
    add('* Code latches, open while the array is in reset')
    add('* Wire-load estimates: sel lines 0.3 fF per unit passed, at least 1 fF')
    for k in range(8):
        net.tg(f'TL{k}a', f'C{k}', f'l{k}', 'rst', 'rstb')
        net.inv(f'IL{k}a', f'l{k}', f'lb{k}')
        net.inv(f'IL{k}b', f'lb{k}', f'lk{k}')
        net.tg(f'TL{k}b', f'lk{k}', f'l{k}', 'rstb', 'rst')
        net.nand(f'GL{k}', [f'lb{k}', 'mqn'], f'sel{k}')
        add(f'Cw_sel{k} sel{k} VSS {max(1, 0.3 * 2 ** k):g}f')
    add()
    add('.ends dpwm')
    return net.lines


def iref():
    net = Netlist()
    add = net.add
    add('* Ramp reference, locked to a full-scale replica')
    add('* Generated by scripts/gen_dpwm.py')
    add()
    add('.subckt iref VDD VSS PD CLK VREF IBR VBP OS ZR')
    add()

    add('* Bias')
    net.bias_diode('IBR')
    add()

    # The full-scale replica is the DPWM array with every bit on and one unit more. It is released with the
    # array on alternate cycles and takes the same kick, so it must trip at the next release when t(256) - t(0)
    # is one clock period. The off units, the kick and the comparator delay then drop out of the gain.
    add('* Full-scale replica')
    net.source('MF', 'full', 2, 'same device as the DPWM ramp source')
    net.source('MFD', 'full', 1, 'drain held off, as on the DPWM ramp', 'VDD')
    net.kick_outputs('MKF', 'full', 'kgf')
    net.node_fixed('F', 'full', 'rstf')
    for k in range(8):
        units = 2 ** k
        for j in range(units):
            add(f'XC{k}_{j} full fb{k} {UNIT}')
        net.switch(f'MS{k}', f'fb{k}', 'VDD', switch_fingers(k))
        add(f'Cw_fb{k} fb{k} VSS {STRAP_FF * units:g}f')
    add(f'XCX full fbx {UNIT}')
    add(mos('MSX', 'fbx', 'VDD', 'VSS', 'VSS', N, 0.42, 0.15, 'unit 256'))
    add(f'Cw_fbx fbx VSS {STRAP_FF:g}f')
    net.comparator('F', 'full', 'ftrip', 'IBR')
    add()

    add('* Cycle parity and loop enable, stepped at the end of each one-shot')
    net.inv('IOSB', 'OS', 'osb')
    net.phases('OS', 'osb', 'fm', 'fs')
    net.flop('FP', 'pb', 'fm', 'fs', 'PD', 'par', 'pb')
    net.flop('F1', 'VDD', 'fm', 'fs', 'PD', 'q1', 'q1b')
    net.flop('F2', 'q1', 'fm', 'fs', 'PD', 'q2', 'q2b')
    net.flop('F3', 'q2', 'fm', 'fs', 'PD', 'run', 'runb')
    net.flop('F4', 'run', 'fm', 'fs', 'PD', 'q4', 'q4b')
    net.flop('F5', 'q4', 'fm', 'fs', 'PD', 'q5', 'q5b')
    net.flop('F6', 'q5', 'fm', 'fs', 'PD', 'q6', 'q6b')
    net.flop('F7', 'q6', 'fm', 'fs', 'PD', 'q7', 'q7b')
    net.flop('F8', 'q7', 'fm', 'fs', 'PD', 'slow', 'fast')
    add()

    add('* Replica trip latch, reset and kick')
    net.nand('GRF1', ['OS', 'par'], 'rfn1')
    net.nand('GRF2', ['rfn1', 'pdb'], 'rf')
    net.latch('LF', 'ftrip', 'rf', 'fq', 'fqb')
    net.inv('IFQ', 'fq', 'fqn')
    net.inv('IRF', 'rf', 'rfb')
    net.nand('GRS', ['fqn', 'rfb'], 'rstf', 1.68, 1.68)
    add()

    # The replica takes the kick only in the cycle of its release. A second kick pair on the zero-code replica is
    # switched on at the falling CLK edge before the release, while the replica is held in reset, so it is fully on
    # at the release, and off at the falling edge after it, when the kick is over. A pair of its own keeps the
    # DPWM's kick mirror undisturbed when this one switches.
    add('* Kick for the release cycle')
    net.nor2('GKS', 'CLK', 'pb', 'kset')
    net.nor2('GKR', 'CLK', 'par', 'kreset')
    net.latch('LK', 'kset', 'kreset', 'ken', 'kenb')
    net.kick_pair('F', 'ZR', 'kgf', 'ken')
    add()

    # Early: the replica tripped before the next release, so the current is high and VBP must rise. Each side
    # stays on for about 3 ns past the other event, so both pump at lock and a small error is never lost in the
    # gates' dead zone.
    add('* Phase detector')
    net.inv('IPD1', 'par', 'pard1', 0.42, 0.42, 2, 'about 3 ns of overlap')
    net.inv('IPD2', 'pard1', 'pard', 0.42, 0.42, 2)
    net.inv('IFD1', 'fq', 'fqd1', 0.42, 0.42, 2)
    net.inv('IFD2', 'fqd1', 'fqd', 0.42, 0.42, 2)
    net.inv('IFDN', 'fqd', 'fqdn')
    net.nand('GUP', ['fq', 'pard1', 'run'], 'upb')
    net.nand('GDN', ['par', 'fqdn', 'osb', 'run'], 'dnb')
    net.inv('IDN', 'dnb', 'dn')
    add()

    # The pump runs at 2.4 uA, a loop gain near 0.5 per update, for the first three updates after PD and then at
    # 0.8 uA. The lower gain keeps the comparators' time-step noise out of VBP.
    add('* Charge pump on VBP, 2.4 uA at start and 0.8 uA after')
    add(mos('MCPN', 'cpp', 'IBR', 'VSS', 'VSS', N, 1, 2, '1 uA into the PMOS mirror'))
    add(mos('MCPD', 'cpp', 'cpp', 'VDD', 'VDD', PRAMP, 2, 2))
    add(mos('MCPU', 'cpu', 'cpp', 'VDD', 'VDD', PRAMP, 1.6, 2, '0.8 uA up'))
    add(mos('MCPUF', 'cpuf', 'cpp', 'VDD', 'VDD', PRAMP, 3.2, 2, '1.6 uA more up at start'))
    add(mos('MSWUF', 'cpu', 'slow', 'cpuf', 'VDD', P, 0.42, 0.15))
    add(mos('MSWU', 'VBP', 'upb', 'cpu', 'VDD', P, 0.42, 0.15))
    add(mos('MCPL', 'cpd', 'IBR', 'VSS', 'VSS', N, 0.8, 2, '0.8 uA down'))
    add(mos('MCPLF', 'cpdf', 'IBR', 'VSS', 'VSS', N, 1.6, 2, '1.6 uA more down at start'))
    add(mos('MSWDF', 'cpd', 'fast', 'cpdf', 'VSS', N, 0.42, 0.15))
    add(mos('MSWD', 'VBP', 'dn', 'cpd', 'VSS', N, 0.42, 0.15))
    add()

    # Ten diodes of the ramp source and a 38 uA sink from the bias set VBP near its lock until the second
    # one-shot after PD, because from VDD the replicas would never trip and the phase detector would wait for ever.
    # The sink is ten times the ramp current so that VBP's 50 pF settles within a microsecond.
    add('* Start-up preset')
    net.nor2('GPRE', 'run', 'PD', 'pre')
    net.inv('IPRE', 'pre', 'preb')
    for index in range(20):
        add(mos(f'MPRE{index}', 'VBP', 'VBP', 'pres', 'VDD', PRAMP, RAMP_W, RAMP_L,
                '12/8, the ratio of a half of the ramp source, twenty in parallel' if index == 0 else None, RAMP_NF))
    add(mos('MPRS', 'pres', 'preb', 'VDD', 'VDD', P, 20, 0.15, nf=4))
    add(mos('MPSW', 'VBP', 'pre', 'prk', 'VSS', N, 4, 0.15))
    add(mos('MPSK', 'prk', 'IBR', 'VSS', 'VSS', N, 38, 2, '38 uA, ten times the locked ramp current at tt', nf=4))
    add(mos('MPDV', 'VBP', 'pdb', 'VDD', 'VDD', P, 0.84, 0.15, 'turns the ramp sources off in power-down'))
    add()

    # The full-scale replica's drain ramps over two cycles, and its gate-drain overlap would move VBP with the
    # cycle parity. About 50 pF on VBP holds that under 0.03 %, so alternate DPWM pulses differ by under 0.1 LSB.
    add('* VBP decoupling to VDD')
    for index in range(8):
        add(mos(f'MHV{index}', 'VDD', 'VBP', 'VDD', 'VDD', PRAMP, 48, 8, 'about 3.3 pF each' if index == 0 else None, 8))
    add()

    add('* Wire-load estimates: VBP 40 fF (four sources across the DPWM), logic nodes 2 fF')
    add('Cw_vbp VBP VSS 40f')
    for node in ('fq', 'par', 'run', 'upb', 'dn', 'rf'):
        add(f'Cw_{node} {node} VSS 2f')
    add()
    add('.ends iref')
    return net.lines


def main():
    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(description='Write the DPWM and ramp reference subcircuits')
    parser.add_argument('--out', default=root / 'spice', type=Path)
    args = parser.parse_args()

    # Build and write both netlists
    for name, build in (('dpwm', dpwm), ('iref', iref)):
        lines = build()
        path = args.out / f'{name}.sp'
        path.write_text('\n'.join(lines) + '\n')
        devices = sum(1 for line in lines if line.startswith('X') and 'fet_01v8' in line)
        units = sum(1 for line in lines if 'cap_mim_m3_1' in line)
        print(f'gen_dpwm: wrote {path} with {devices} MOS and {units} unit capacitors')


if __name__ == '__main__':
    main()
