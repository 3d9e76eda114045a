# ta_stage1 and ta_stage2 from the SG13_dev PCells, with packed channel wiring
import os

import pya

# Device sizes (w, l), keyed by the schematic's instance path
STAGE1 = {
    'xrb_p': ('8u', '0.13u'), 'xrb_n': ('8u', '0.13u'),
    'xslow_a/xx_p1': ('1u', '0.13u'), 'xslow_a/xx_p2': ('2u', '0.13u'), 'xslow_a/xx_n1a': ('1.75u', '0.13u'),
    'xslow_a/xx_n1b': ('1.75u', '0.13u'), 'xslow_a/xx_n2': ('1u', '0.13u'), 'xslow_a/xx_c1': ('0.3u', '0.5u'), 'xslow_a/xo_p': ('2u', '0.13u'),
    'xslow_a/xo_n': ('1u', '0.13u'),
    'xfast_b/xx_p1': ('1u', '0.13u'), 'xfast_b/xx_p2': ('2u', '0.13u'), 'xfast_b/xx_n1': ('2u', '0.13u'),
    'xfast_b/xx_n2': ('2u', '0.13u'), 'xfast_b/xo_p': ('2u', '0.13u'), 'xfast_b/xo_n': ('1u', '0.13u'),
    'xfast_a/xx_p1': ('1u', '0.13u'), 'xfast_a/xx_p2': ('2u', '0.13u'), 'xfast_a/xx_n1': ('2u', '0.13u'),
    'xfast_a/xx_n2': ('2u', '0.13u'), 'xfast_a/xo_p': ('2u', '0.13u'), 'xfast_a/xo_n': ('1u', '0.13u'),
    'xslow_b/xx_p1': ('1u', '0.13u'), 'xslow_b/xx_p2': ('2u', '0.13u'), 'xslow_b/xx_n1a': ('1.75u', '0.13u'),
    'xslow_b/xx_n1b': ('1.75u', '0.13u'), 'xslow_b/xx_n2': ('1u', '0.13u'), 'xslow_b/xx_c1': ('0.3u', '0.5u'), 'xslow_b/xo_p': ('2u', '0.13u'),
    'xslow_b/xo_n': ('1u', '0.13u'),
    'xlatch_p/xp1a': ('2u', '0.13u'), 'xlatch_p/xp1b': ('2u', '0.13u'), 'xlatch_p/xp1r': ('8u', '0.13u'),
    'xlatch_p/xn1a': ('2u', '0.13u'), 'xlatch_p/xn1b': ('1u', '0.13u'), 'xlatch_p/xn1f': ('4u', '0.13u'),
    'xlatch_p/xp2a': ('2u', '0.13u'), 'xlatch_p/xp2b': ('2u', '0.13u'), 'xlatch_p/xp2r': ('8u', '0.13u'),
    'xlatch_p/xn2a': ('2u', '0.13u'), 'xlatch_p/xn2b': ('1u', '0.13u'), 'xlatch_p/xn2f': ('4u', '0.13u'),
    'xlatch_p/xc_o1_0': ('4.0u', '4.0u'), 'xlatch_p/xc_o2_0': ('4.0u', '4.0u'),
    'xlatch_n/xp1a': ('2u', '0.13u'), 'xlatch_n/xp1b': ('2u', '0.13u'), 'xlatch_n/xp1r': ('8u', '0.13u'),
    'xlatch_n/xn1a': ('2u', '0.13u'), 'xlatch_n/xn1b': ('1u', '0.13u'), 'xlatch_n/xn1f': ('4u', '0.13u'),
    'xlatch_n/xp2a': ('2u', '0.13u'), 'xlatch_n/xp2b': ('2u', '0.13u'), 'xlatch_n/xp2r': ('8u', '0.13u'),
    'xlatch_n/xn2a': ('2u', '0.13u'), 'xlatch_n/xn2b': ('1u', '0.13u'), 'xlatch_n/xn2f': ('4u', '0.13u'),
    'xlatch_n/xc_o1_0': ('4.0u', '4.0u'), 'xlatch_n/xc_o2_0': ('4.0u', '4.0u'),
    'xdone_p/xz_p1': ('2u', '0.15u'), 'xdone_p/xz_p2': ('2u', '0.15u'), 'xdone_p/xz_n1': ('1u', '0.13u'),
    'xdone_p/xz_n2': ('1u', '0.13u'), 'xdone_p/xz_nr': ('3u', '0.13u'), 'xdone_p/xw_p1': ('1u', '0.13u'),
    'xdone_p/xw_p2': ('3u', '0.13u'), 'xdone_p/xw_n1': ('2u', '0.13u'), 'xdone_p/xw_n2': ('2u', '0.13u'),
    'xdone_p/xy_p': ('4u', '0.13u'), 'xdone_p/xy_n': ('3u', '0.13u'),
    'xdone_n/xz_p1': ('2u', '0.15u'), 'xdone_n/xz_p2': ('2u', '0.15u'), 'xdone_n/xz_n1': ('1u', '0.13u'),
    'xdone_n/xz_n2': ('1u', '0.13u'), 'xdone_n/xz_nr': ('3u', '0.13u'), 'xdone_n/xw_p1': ('1u', '0.13u'),
    'xdone_n/xw_p2': ('3u', '0.13u'), 'xdone_n/xw_n1': ('2u', '0.13u'), 'xdone_n/xw_n2': ('2u', '0.13u'),
    'xdone_n/xy_p': ('4u', '0.13u'), 'xdone_n/xy_n': ('3u', '0.13u'),
    'xflag_over/xz_p': ('1u', '0.3u'), 'xflag_over/xz_n': ('1u', '0.13u'),
    'xflag_over/xz_nr': ('0.5u', '0.13u'), 'xflag_over/xw_p': ('1u', '0.13u'),
    'xflag_over/xw_n': ('1u', '0.13u'), 'xflag_over/xy_p': ('1u', '0.13u'),
    'xflag_over/xy_n': ('0.5u', '0.13u'),
    'xflag_under/xz_p': ('1u', '0.3u'), 'xflag_under/xz_n': ('1u', '0.13u'),
    'xflag_under/xz_nr': ('0.5u', '0.13u'), 'xflag_under/xw_p': ('1u', '0.13u'),
    'xflag_under/xw_n': ('1u', '0.13u'), 'xflag_under/xy_p': ('1u', '0.13u'),
    'xflag_under/xy_n': ('0.5u', '0.13u'),
    'xdummy_p/xz_p': ('1u', '0.3u'), 'xdummy_p/xz_n': ('1u', '0.13u'), 'xdummy_p/xz_nr': ('0.5u', '0.13u'),
    'xdummy_p/xw_p': ('1u', '0.13u'), 'xdummy_p/xw_n': ('1u', '0.13u'),
    'xdummy_n/xz_p': ('1u', '0.3u'), 'xdummy_n/xz_n': ('1u', '0.13u'), 'xdummy_n/xz_nr': ('0.5u', '0.13u'),
    'xdummy_n/xw_p': ('1u', '0.13u'), 'xdummy_n/xw_n': ('1u', '0.13u'),
}

STAGE2 = {
    'xrb_p': ('8u', '0.13u'), 'xrb_n': ('8u', '0.13u'),
    'xslow_a/xx_p1': ('1u', '0.13u'), 'xslow_a/xx_p2': ('2u', '0.13u'), 'xslow_a/xx_n1a': ('1.3u', '0.13u'), 'xslow_a/xx_n1b': ('1.3u', '0.13u'), 'xslow_a/xx_n1c': ('1.3u', '0.13u'), 'xslow_a/xx_n2': ('1u', '0.13u'), 'xslow_a/xx_c1': ('0.3u', '0.5u'), 'xslow_a/xx_c2': ('0.3u', '0.5u'), 'xslow_a/xo_p': ('2u', '0.13u'),
    'xslow_a/xo_n': ('1u', '0.13u'),
    'xfast_b/xx_p1': ('1u', '0.13u'), 'xfast_b/xx_p2': ('2u', '0.13u'), 'xfast_b/xx_n1': ('2u', '0.13u'),
    'xfast_b/xx_n2': ('2u', '0.13u'), 'xfast_b/xo_p': ('2u', '0.13u'), 'xfast_b/xo_n': ('1u', '0.13u'),
    'xfast_a/xx_p1': ('1u', '0.13u'), 'xfast_a/xx_p2': ('2u', '0.13u'), 'xfast_a/xx_n1': ('2u', '0.13u'),
    'xfast_a/xx_n2': ('2u', '0.13u'), 'xfast_a/xo_p': ('2u', '0.13u'), 'xfast_a/xo_n': ('1u', '0.13u'),
    'xslow_b/xx_p1': ('1u', '0.13u'), 'xslow_b/xx_p2': ('2u', '0.13u'), 'xslow_b/xx_n1a': ('1.3u', '0.13u'), 'xslow_b/xx_n1b': ('1.3u', '0.13u'), 'xslow_b/xx_n1c': ('1.3u', '0.13u'), 'xslow_b/xx_n2': ('1u', '0.13u'), 'xslow_b/xx_c1': ('0.3u', '0.5u'), 'xslow_b/xx_c2': ('0.3u', '0.5u'), 'xslow_b/xo_p': ('2u', '0.13u'),
    'xslow_b/xo_n': ('1u', '0.13u'),
    'xlatch_p/xp1a': ('4u', '0.13u'), 'xlatch_p/xp1b': ('0.5u', '0.15u'), 'xlatch_p/xp1r': ('6u', '0.13u'),
    'xlatch_p/xn1a': ('2u', '0.13u'), 'xlatch_p/xn1b': ('0.5u', '0.15u'), 'xlatch_p/xn1f': ('4u', '0.13u'),
    'xlatch_p/xp2a': ('4u', '0.13u'), 'xlatch_p/xp2b': ('0.5u', '0.15u'), 'xlatch_p/xp2r': ('6u', '0.13u'),
    'xlatch_p/xn2a': ('2u', '0.13u'), 'xlatch_p/xn2b': ('0.5u', '0.15u'), 'xlatch_p/xn2f': ('4u', '0.13u'),
    'xlatch_p/xc_o1_0': ('2.9u', '2.9u'), 'xlatch_p/xc_o2_0': ('2.9u', '2.9u'),
    'xlatch_n/xp1a': ('4u', '0.13u'), 'xlatch_n/xp1b': ('0.5u', '0.15u'), 'xlatch_n/xp1r': ('6u', '0.13u'),
    'xlatch_n/xn1a': ('2u', '0.13u'), 'xlatch_n/xn1b': ('0.5u', '0.15u'), 'xlatch_n/xn1f': ('4u', '0.13u'),
    'xlatch_n/xp2a': ('4u', '0.13u'), 'xlatch_n/xp2b': ('0.5u', '0.15u'), 'xlatch_n/xp2r': ('6u', '0.13u'),
    'xlatch_n/xn2a': ('2u', '0.13u'), 'xlatch_n/xn2b': ('0.5u', '0.15u'), 'xlatch_n/xn2f': ('4u', '0.13u'),
    'xlatch_n/xc_o1_0': ('2.9u', '2.9u'), 'xlatch_n/xc_o2_0': ('2.9u', '2.9u'),
    'xdone_p/xz_p1': ('2u', '0.15u'), 'xdone_p/xz_p2': ('2u', '0.15u'), 'xdone_p/xz_n1': ('0.5u', '0.13u'),
    'xdone_p/xz_n2': ('0.5u', '0.13u'), 'xdone_p/xz_nr': ('1.5u', '0.13u'), 'xdone_p/xw_p1': ('1u', '0.13u'),
    'xdone_p/xw_p2': ('1u', '0.13u'), 'xdone_p/xw_n1': ('2u', '0.13u'), 'xdone_p/xw_n2': ('2u', '0.13u'),
    'xdone_p/xy_p': ('2u', '0.13u'), 'xdone_p/xy_n': ('1u', '0.13u'),
    'xdone_n/xz_p1': ('2u', '0.15u'), 'xdone_n/xz_p2': ('2u', '0.15u'), 'xdone_n/xz_n1': ('0.5u', '0.13u'),
    'xdone_n/xz_n2': ('0.5u', '0.13u'), 'xdone_n/xz_nr': ('1.5u', '0.13u'), 'xdone_n/xw_p1': ('1u', '0.13u'),
    'xdone_n/xw_p2': ('1u', '0.13u'), 'xdone_n/xw_n1': ('2u', '0.13u'), 'xdone_n/xw_n2': ('2u', '0.13u'),
    'xdone_n/xy_p': ('2u', '0.13u'), 'xdone_n/xy_n': ('1u', '0.13u'),
    'xflag_over/xz_p': ('1u', '0.3u'), 'xflag_over/xz_n': ('1u', '0.13u'),
    'xflag_over/xz_nr': ('0.5u', '0.13u'), 'xflag_over/xw_p': ('1u', '0.13u'),
    'xflag_over/xw_n': ('1u', '0.13u'), 'xflag_over/xy_p': ('1u', '0.13u'),
    'xflag_over/xy_n': ('0.5u', '0.13u'),
    'xflag_under/xz_p': ('1u', '0.3u'), 'xflag_under/xz_n': ('1u', '0.13u'),
    'xflag_under/xz_nr': ('0.5u', '0.13u'), 'xflag_under/xw_p': ('1u', '0.13u'),
    'xflag_under/xw_n': ('1u', '0.13u'), 'xflag_under/xy_p': ('1u', '0.13u'),
    'xflag_under/xy_n': ('0.5u', '0.13u'),
    'xdummy_p/xz_p': ('1u', '0.3u'), 'xdummy_p/xz_n': ('1u', '0.13u'), 'xdummy_p/xz_nr': ('0.5u', '0.13u'),
    'xdummy_p/xw_p': ('1u', '0.13u'), 'xdummy_p/xw_n': ('1u', '0.13u'),
    'xdummy_n/xz_p': ('1u', '0.3u'), 'xdummy_n/xz_n': ('1u', '0.13u'), 'xdummy_n/xz_nr': ('0.5u', '0.13u'),
    'xdummy_n/xw_p': ('1u', '0.13u'), 'xdummy_n/xw_n': ('1u', '0.13u'),
}

# Helper subcircuits: MOS (type, drain, gate, source), MIM ('c', top, bottom)
FAST = {
    'xx_p1': ('p', 'x', 'in', 'vdd'), 'xx_p2': ('p', 'x', 'rstb', 'vdd'),
    'xx_n1': ('n', 'x', 'in', 'x_mid'), 'xx_n2': ('n', 'x_mid', 'rstb', 'vss'),
    'xo_p': ('p', 'out', 'x', 'vdd'), 'xo_n': ('n', 'out', 'x', 'vss'),
}


# slow buffer: the pull-down of x is a stack of short devices, two in stage 1 and three in stage 2,
# with a weak clamp gated by x on each node inside the stack
def slow(units):
    nodes = ['x'] + [f'x_s{index}' for index in range(1, units)] + ['x_mid']
    stack = {f'xx_n1{"abcde"[index]}': ('n', nodes[index], 'in', nodes[index + 1]) for index in range(units)}
    clamps = {f'xx_c{index}': ('n', node, 'x', 'vss') for index, node in enumerate(nodes[1:-1], 1)}
    return {**{name: FAST[name] for name in ('xx_p1', 'xx_p2')}, **stack, 'xx_n2': FAST['xx_n2'],
            **clamps, **{name: FAST[name] for name in ('xo_p', 'xo_n')}}


LATCH = {
    'xp1a': ('p', 'out1', 'in1', 'vdd'), 'xp1b': ('p', 'out1', 'out2', 'vdd'), 'xp1r': ('p', 'out1', 'rstb', 'vdd'),
    'xn1a': ('n', 'out1', 'in1', 'm1'), 'xn1b': ('n', 'm1', 'out2', 'f1'), 'xn1f': ('n', 'f1', 'rstb', 'vss'),
    'xp2a': ('p', 'out2', 'in2', 'vdd'), 'xp2b': ('p', 'out2', 'out1', 'vdd'), 'xp2r': ('p', 'out2', 'rstb', 'vdd'),
    'xn2a': ('n', 'out2', 'in2', 'm2'), 'xn2b': ('n', 'm2', 'out1', 'f2'), 'xn2f': ('n', 'f2', 'rstb', 'vss'),
    'xc_o1_0': ('c', 'out1', 'vss'), 'xc_o2_0': ('c', 'out2', 'vss'),
}
DONE = {
    'xz_p1': ('p', 'z', 'in1', 'in2'), 'xz_p2': ('p', 'z', 'in2', 'in1'),
    'xz_n1': ('n', 'z', 'in2', 'z_mid'), 'xz_n2': ('n', 'z_mid', 'in1', 'vss'), 'xz_nr': ('n', 'z', 'rst', 'vss'),
    'xw_p1': ('p', 'w', 'z', 'vdd'), 'xw_p2': ('p', 'w', 'rstb', 'vdd'),
    'xw_n1': ('n', 'w', 'z', 'w_mid'), 'xw_n2': ('n', 'w_mid', 'rstb', 'vss'),
    'xy_p': ('p', 'y', 'w', 'vdd'), 'xy_n': ('n', 'y', 'w', 'vss'),
}
FLAG = {
    'xz_p': ('p', 'z', 'in', 'vdd'), 'xz_n': ('n', 'z', 'in', 'vss'), 'xz_nr': ('n', 'z', 'rst', 'vss'),
    'xw_p': ('p', 'w', 'z', 'vdd'), 'xw_n': ('n', 'w', 'z', 'vss'),
    'xy_p': ('p', 'y', 'w', 'vdd'), 'xy_n': ('n', 'y', 'w', 'vss'),
}
DUMMY = {name: FLAG[name] for name in ('xz_p', 'xz_n', 'xz_nr', 'xw_p', 'xw_n')}

HELPERS = {
    'fast': (FAST, 'in rstb out'), 'latch': (LATCH, 'in1 in2 out1 out2 rstb'),
    'done': (DONE, 'in1 in2 rstb rst y'), 'flag': (FLAG, 'in rst y'), 'dummy': (DUMMY, 'in rst'),
}

# Top level, in stage-1 net names
TOP_DEVICES = {
    'xrb_p': ('p', 'rstb', 'rst', 'vdd'), 'xrb_n': ('n', 'rstb', 'rst', 'vss'),
}
INSTANCES = {
    'xslow_a': ('slow', 'a rstb pin1'), 'xfast_b': ('fast', 'b rstb pin2'),
    'xfast_a': ('fast', 'a rstb nin1'), 'xslow_b': ('slow', 'b rstb nin2'),
    'xlatch_p': ('latch', 'pin1 pin2 pout1 pout2 rstb'), 'xlatch_n': ('latch', 'nin1 nin2 nout1 nout2 rstb'),
    'xdone_p': ('done', 'pout1 pout2 rstb rst b1'), 'xdone_n': ('done', 'nout2 nout1 rstb rst a1'),
    'xflag_over': ('flag', 'pout1 rst over1'), 'xflag_under': ('flag', 'nout2 rst under1'),
    'xdummy_p': ('dummy', 'pout2 rst'), 'xdummy_n': ('dummy', 'nout1 rst'),
}

CELLS = {
    'ta_stage1': (STAGE1, slow(2), {}),
    'ta_stage2': (STAGE2, slow(3), {'a': 'a1', 'b': 'b1', 'a1': 'a2', 'b1': 'b2', 'over1': 'over2', 'under1': 'under2'}),
}
PORTS = ['a', 'b', 'rst', 'a1', 'b1', 'over1', 'under1', 'vdd', 'vss']


# Pairs of rows from the bottom, each a list of blocks (nmos, pmos). Every
# pair is mirror symmetric: the right half holds the twins of the left half's devices
# (P and N sides swapped, and out1 and out2 of a latch swapped) at mirrored places, so
# that every net and its twin see the same wiring. The vernier buffers go slow_a,
# fast_b, fast_a, slow_b, with the reset buffer split in halves on the axis. The latch
# core pair holds both latches, each with its out2 half mirrored on its out1 half, and
# between and beside them the input devices of the gates that read the latch nodes.
# The rest of those gates sits in the pair above.
LEFT = {
    'buffers': [('block', 'xslow_a'), ('block', 'xfast_b'), (['xrb_n.1'], ['xrb_p.1'])],
    'core': [(['xlatch_p/xn1f', 'xflag_over/xz_n', 'xlatch_p/xn1a', 'xlatch_p/xn2b', 'xdone_p/xz_n2',
               'xdone_p/xz_n1', 'xlatch_p/xn1b', 'xlatch_p/xn2a', 'xdummy_p/xz_n', 'xlatch_p/xn2f'],
              ['xlatch_p/xp1r', 'xflag_over/xz_p', 'xlatch_p/xp1a', 'xdone_p/xz_p1', 'xlatch_p/xp1b',
               'xlatch_p/xp2b', 'xdone_p/xz_p2', 'xlatch_p/xp2a', 'xdummy_p/xz_p', 'xlatch_p/xp2r'])],
    'logic': [(['xflag_over/xz_nr', 'xflag_over/xw_n', 'xflag_over/xy_n'], ['xflag_over/xw_p', 'xflag_over/xy_p']),
              (['xdone_p/xz_nr', 'xdone_p/xw_n1', 'xdone_p/xw_n2', 'xdone_p/xy_n'],
               ['xdone_p/xw_p1', 'xdone_p/xw_p2', 'xdone_p/xy_p']),
              (['xdummy_p/xz_nr', 'xdummy_p/xw_n'], ['xdummy_p/xw_p'])],
}
# extra room on the axis, where a net's track and its twin's would otherwise touch, and
# in the buffer pair for the columns that the stack clamps and rst need
AXIS_GAP = {'logic': 400, 'buffers': 1800}
# left-half devices drawn with the source on the right, so each latch half faces its twin
MIRRORED = {'xlatch_p/xn1b', 'xlatch_p/xn2a', 'xdummy_p/xz_n', 'xlatch_p/xn2f', 'xlatch_p/xp2b', 'xdone_p/xz_p2',
            'xlatch_p/xp2a', 'xdummy_p/xz_p', 'xlatch_p/xp2r'}
CAPS = ['xlatch_p/xc_o1_0', 'xlatch_p/xc_o2_0', 'xlatch_n/xc_o1_0', 'xlatch_n/xc_o2_0']
TWINS = {'xslow_a': 'xslow_b', 'xfast_b': 'xfast_a', 'xlatch_p': 'xlatch_n', 'xdone_p': 'xdone_n',
         'xflag_over': 'xflag_under', 'xdummy_p': 'xdummy_n', 'pin1': 'nin2', 'pin2': 'nin1', 'pout1': 'nout2',
         'pout2': 'nout1', 'a': 'b', 'a1': 'b1', 'over1': 'under1', 'a2': 'b2', 'over2': 'under2'}
TWINS.update({second: first for first, second in list(TWINS.items())})


# The twin of a device path or net. Inside a latch side 1 and side 2 swap too, and so do
# the halves of a split device (xrb_n.1) or of a net split at the axis (a< and a>).
def twin(name):
    if name[-1:] in '<>':
        return twin(name[:-1]) + {'<': '>', '>': '<'}[name[-1]]
    if name[-2:] in ('.1', '.2'):
        return name[:-1] + {'1': '2', '2': '1'}[name[-1]]
    head, _, tail = name.partition('/')
    if head in ('xlatch_p', 'xlatch_n'):
        tail = tail.translate(str.maketrans('12', '21'))
    return '/'.join(filter(None, (TWINS.get(head, head), tail)))


def twin_order(net):
    first = min(net, twin(net))
    return first, net != first


OUTPUT_ORDER = [('xlatch_p', 'xc_o1_0'), ('xlatch_n', 'xc_o2_0'), ('xlatch_p', 'xc_o2_0'), ('xlatch_n', 'xc_o1_0')]

# Layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
PINS = {METAL2: ((10, 2), (10, 25)), METAL3: ((30, 2), (30, 25))}

# Geometry, in nm
DEVICE_GAP = 550
JOG = 200
TRACK, TRACK_PITCH, WIDE_GAP, SIDE_GAP = 200, 450, 1100, 400
RAIL = 600
COLUMN_PITCH, POWER_COLUMN = 450, 1000
VIA = 190
POWER = ('vdd', 'vss')


def extent(xs):
    x0, x1 = min(xs) - 250, max(xs) + 250
    if x1 - x0 < 1000:
        x0, x1 = (x0 + x1) // 2 - 500, (x0 + x1) // 2 + 500
    return x0, x1


def um(value):
    return round(float(value.rstrip('u')) * 1000)


class Stage:

    def __init__(self, layout, name):
        self.layout = layout
        self.name = name
        self.top = layout.create_cell(name)
        sizes, slow_buffer, rename = CELLS[name]
        self.helpers = {**HELPERS, 'slow': (slow_buffer, 'in rstb out')}
        self.ports = [rename.get(port, port) for port in PORTS]
        self.devices = self.flatten(rename)
        self.pcells = {}
        self.flipped = set()
        self.split = set()

        # the reset buffer is drawn as two parallel halves, which LVS merges
        self.sizes = dict(sizes)
        for path in TOP_DEVICES:
            w, l = sizes[path]
            for half in ('.1', '.2'):
                self.sizes[path + half] = (f'{um(w) / 2000:g}u', l)
                self.devices[path + half] = self.devices[path]
        # latch outputs from the row outwards, each with its mirror beside it
        outputs = [self.devices[f'{latch}/{cap}'][1] for latch, cap in OUTPUT_ORDER]
        self.critical = (outputs, outputs[2:] + outputs[:2])

    def flatten(self, rename):
        devices = {path: (kind, *[rename.get(net, net) for net in nets])
                   for path, (kind, *nets) in TOP_DEVICES.items()}
        for instance, (helper, connections) in INSTANCES.items():
            body, ports = self.helpers[helper]
            bound = {port: rename.get(net, net) for port, net in zip(ports.split(), connections.split())}
            bound.update(vdd='vdd', vss='vss')
            for name, (kind, *nets) in body.items():
                devices[f'{instance}/{name}'] = (kind, *[bound.get(net, f'{instance}/{net}') for net in nets])
        return devices

    # nmos and pmos of one instance, in schematic order
    def block(self, instance):
        body = self.helpers[INSTANCES[instance][0]][0]
        return tuple([f'{instance}/{name}' for name, device in body.items() if device[0] == kind] for kind in 'np')

    # left half, then the twins of the left half in mirrored order
    def pairs(self):
        found = []
        for name, left in LEFT.items():
            left = [self.block(block[1]) if block[0] == 'block' else block for block in left]
            self.flipped.update(path for block in left for paths in block for path in paths if path in MIRRORED)
            right = [tuple([twin(path) for path in paths][::-1] for paths in block) for block in left[::-1]]
            self.flipped.update(twin(path) for block in left for paths in block for path in paths
                                if path not in self.flipped)
            found.append((left + right, len(left), AXIS_GAP.get(name, 0)))
        return found

    # every edge on the 5 nm grid
    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (5 * round(value / 5) for value in (x0, y0, x1, y1))
        self.top.shapes(self.layout.layer(*layer)).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)

    def via(self, layer, x, y, low, high):
        self.square(layer, x, y, VIA)
        for metal in (low, high):
            self.square(metal, x, y, 400)

    # one PCell for every distinct size
    def pcell(self, kind, w, l):
        key = (kind, w, l)
        if key not in self.pcells:
            if kind == 'c':
                cell = self.layout.create_cell('cmim', 'SG13_dev', {'w': w, 'l': l})
            else:
                name = {'n': 'nmos', 'p': 'pmos'}[kind]
                cell = self.layout.create_cell(name, 'SG13_dev', {'w': w, 'l': l, 'ng': '1'})
            shapes = {layer: pya.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
                      for layer in (ACTIV, GATPOLY, METAL1)}
            self.pcells[key] = (cell, shapes)
        return self.pcells[key]

    # a mirrored device has its source on the right
    def nets(self, path):
        kind, drain, gate, source = self.devices[path]
        return (kind, source, gate, drain) if path in self.flipped else (kind, drain, gate, source)

    # channel stubs of one MOS placed at x: [(net, x)], and its width
    def stubs(self, path, x):
        kind, drain, gate, source = self.nets(path)
        _, shapes = self.pcell(kind, *self.sizes[path])
        activ, poly = shapes[ACTIV].bbox(), shapes[GATPOLY].bbox()
        found = [(gate, x + poly.center().x)]
        if source not in POWER:
            found.append((source, x + 150 - JOG))
        if drain not in POWER:
            found.append((drain, x + activ.width() - 150 + JOG))
        return [(self.half(net, x), x) for net, x in found], activ.width()

    # a net split at the axis: its pins on each side go to their own column
    def half(self, net, x):
        if net not in self.split:
            return net
        return net + ('<' if 2 * x < self.width else '>')

    # x of every left-half device, each block starting clear of the last, and every
    # twin at the mirrored place: the pair is 2 * axis wide
    def arrange(self, blocks, count, gap):
        placed, start = {}, 0
        for nmos, pmos in blocks[:count]:
            ends = []
            for paths in (nmos, pmos):
                x = start
                for path in paths:
                    placed[path] = x
                    x += self.stubs(path, 0)[1] + DEVICE_GAP
                ends.append(x)
            start = max(ends)
        axis = start - DEVICE_GAP // 2 + gap // 2
        for path in list(placed):
            placed[twin(path)] = 2 * axis - placed[path] - self.stubs(path, 0)[1]
        return placed, 2 * axis

    # one MOS facing its channel: pins [(net, x, y)] into the channel
    def mos(self, path, x, base, facing, rail):
        kind, drain, gate, source = self.nets(path)
        cell, shapes = self.pcell(kind, *self.sizes[path])
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, base)))
        activ, poly = shapes[ACTIV].bbox(), shapes[GATPOLY].bbox()
        face, back = (base + activ.top, base) if facing > 0 else (base, base + activ.top)

        # gate contact on the channel side
        gx, pad = x + poly.center().x, max(300, poly.width())
        self.box(GATPOLY, x + poly.left, face, x + poly.right, face + facing * 500)
        self.box(GATPOLY, gx - pad // 2, face + facing * 200, gx + pad - pad // 2, face + facing * 500)
        self.square(CONT, gx, face + facing * 350, 160)
        self.box(METAL1, gx - 80, face + facing * 220, gx + 80, face + facing * 480)
        pins = [(self.half(gate, gx), gx, face + facing * 480)]

        # power straight to the rail, the rest jogged out to clear the gate
        for strip, net, side in zip(sorted(shapes[METAL1].each(), key=lambda polygon: polygon.bbox().left),
                                    (source, drain), (-1, 1)):
            strip = strip.bbox().moved(x, 0)
            if net in POWER:
                self.box(METAL1, strip.left, back, strip.right, rail)
                continue
            stub = strip.center().x + side * JOG
            self.box(METAL1, min(strip.left, stub - 80), face - facing * 160, max(strip.right, stub + 80), face)
            pins.append((self.half(net, stub), stub, face - facing * 160))
        return pins

    # Track centres from the bottom of a channel: the nmos pins' tracks below, the pmos
    # pins' tracks above. The latch outputs lie nearest their row and widely spaced,
    # out1 nearest the nmos row and out2 nearest the pmos row, so that the two see the
    # same stubs. The other nets follow, several to a track where their reaches (pins
    # and column) leave room. A net on more than one side gets a track on each.
    def tracks(self, sides, bottom):
        placed, y = [{}, {}], bottom
        for side, pins in enumerate(sides):
            xs = {}
            for net, x, _ in pins:
                xs.setdefault(net, []).append(x)
            critical = [net for net in self.critical[side] if net in xs]
            reach = {net: extent(found + (self.columns[net] if net in self.shared else [])) for net, found in xs.items()}
            # a net and its twin always share a row
            rows, spans = [], []
            for net in sorted((net for net in xs if net not in critical), key=lambda net: (reach[net], twin_order(net))):
                if any(net in row for row in rows):
                    continue
                group = [net] + [twin(net)] * (twin(net) != net and twin(net) in reach)
                wanted = sorted(reach[name] for name in group)
                if len(wanted) > 1 and wanted[0][1] + TRACK_PITCH - TRACK > wanted[1][0]:
                    raise ValueError(f'{self.name}: {net} and {twin(net)} would need two tracks')
                index = next((index for index, taken in enumerate(spans)
                              if all(x1 + TRACK_PITCH - TRACK <= y0 or y1 + TRACK_PITCH - TRACK <= x0
                                     for x0, x1 in taken for y0, y1 in wanted)), None)
                if index is None:
                    rows.append([])
                    spans.append([])
                    index = len(rows) - 1
                rows[index] += group
                spans[index] += wanted
            order = [critical[index:index + 2] for index in range(0, len(critical), 2)] + rows
            for row in order if side == 0 else order[::-1]:
                gap = WIDE_GAP if row[0] in self.critical[0] else TRACK_PITCH - TRACK
                y += gap // 2 + TRACK // 2
                placed[side].update((net, y) for net in row)
                y += TRACK // 2 + gap - gap // 2
            y += SIDE_GAP
        return placed[0], placed[1], y - SIDE_GAP

    # stubs and Via1 down onto the tracks
    def channel(self, pins, tracks):
        reach = VIA // 2 + 50
        for net, x, y in pins:
            ty = tracks[net]
            self.box(METAL1, x - 80, y, x + 80, ty + (reach if ty > y else -reach))
            self.box(METAL1, x - 105, ty - reach, x + 105, ty + reach)
            self.square(VIA1, x, ty, VIA)

    # nmos row, channel, pmos row, between a vss rail and a vdd rail
    def pair(self, blocks, y, placed, left, width):
        nmos = [path for block in blocks for path in block[0]]
        pmos = [path for block in blocks for path in block[1]]
        height = {path: um(self.sizes[path][0]) for path in nmos + pmos}
        left, right = left - JOG, left + width + JOG

        # vss rail over a substrate tie, nmos faces aligned on the channel
        self.box(METAL1, left, y, right, y + RAIL)
        self.tie(left, y, right, False)
        face = y + RAIL + 500 + max(height[path] for path in nmos)
        lower = []
        for path in nmos:
            lower += self.mos(path, placed[path], face - height[path], 1, y + RAIL)
        bottom = face + 480 + 250
        upper = [(net, x, 0) for path in pmos for net, x in self.stubs(path, placed[path])[0]]
        below, above, top = self.tracks((lower, upper), bottom)
        base = top + 250 + 480
        rail = base + max(height[path] for path in pmos) + 400
        upper = []
        for path in pmos:
            upper += self.mos(path, placed[path], base, -1, rail)
        self.channel(lower, below)
        self.channel(upper, above)

        # vdd rail over a well tie, one well for the row
        self.box(METAL1, left, rail, right, rail + RAIL)
        self.tie(left, rail, right, True)
        self.box(NWELL, left - 310, base - 800, right + 310, rail + RAIL + 310)
        first = min(placed[path] for path in pmos)
        last = max(placed[path] + 680 + um(self.sizes[path][1]) for path in pmos)
        self.box(PSD, first - 180, base - 300, last + 180, rail - 100)
        self.rails.append((y, rail, left, right))
        return [(below, lower), (above, upper)], rail + RAIL

    def tie(self, x0, y, x1, well):
        self.box(ACTIV, x0 + 100, y + 100, x1 - 100, y + RAIL - 100)
        for x in range(x0 + 300, x1 - 299, 500):
            self.square(CONT, x, y + RAIL // 2, 160)
        if not well:
            self.box(PSD, x0, y, x1, y + RAIL)

    # MIM row over the pairs: top plate through TopVia1 down onto its net's Metal3 column,
    # bottom plate on a Metal5 tab on the outer side down to a Metal4 strap to the vss column
    def caps(self, y, x0):
        found, tabs, x = {}, [], x0 + 600
        for path in CAPS:
            plate = self.devices[path][1]
            w, l = self.sizes[path]
            cell, _ = self.pcell('c', w, l)
            self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))
            cx = x + um(w) // 2
            self.box(TOPMETAL1, cx - 820, y + um(l) - 370, cx + 820, y - 2130)
            self.box(METAL5, cx - 500, y - 2400, cx + 500, y - 1000)
            self.square(TOPVIA1, cx, y - 1500, 420)
            self.via(VIA4, cx, y - 2100, METAL4, METAL5)
            self.via(VIA3, cx, y - 2100, METAL3, METAL4)
            tab = x - 350 if 2 * cx < self.width else x + um(w) + 350
            self.box(METAL5, tab - 250, y, tab + 250, y - 3200)
            self.via(VIA4, tab, y - 2950, METAL4, METAL5)
            found[plate] = (cx, y - 2100)
            tabs.append(tab)
            x += um(w) + 2200
        return found, tabs

    def draw(self):
        pairs = self.pairs()
        arranged = [self.arrange(*pair) for pair in pairs]
        width = max(pair_width for _, pair_width in arranged)
        self.width = width
        lefts = [(width - pair_width) // 2 for _, pair_width in arranged]

        # Nets with pins on both sides of the axis are split there, because a net and its
        # twin could never share a track. Each half gets its own column, and the halves
        # meet on Metal4 under the bottom rail.
        for attempt in range(2):
            sides, xs = {}, {}
            for index, ((blocks, *_), (placed, _), left) in enumerate(zip(pairs, arranged, lefts)):
                for block in blocks:
                    for side, paths in enumerate(block):
                        for path in paths:
                            for net, x in self.stubs(path, placed[path] + left)[0]:
                                sides.setdefault(net, set()).add((index, side))
                                xs.setdefault(net, []).append(x)
            self.split = self.split or {net for net, found in xs.items() if twin(net) != net
                                        and 2 * min(found) < width < 2 * max(found)}
        self.shared = {net for net, found in sides.items() if len(found) > 1} | set(self.critical[0])
        self.shared |= {net + half for net in self.split for half in '<>'}

        # MIM row centred on the axis, each plate's column at its centre
        caps_width = sum(um(self.sizes[path][0]) + 2200 for path in CAPS) - 2200 + 1200
        cap_x = (width - caps_width) // 2
        plates, x = {}, cap_x + 600
        for path in CAPS:
            plates[self.devices[path][1]] = x + um(self.sizes[path][0]) // 2
            x += um(self.sizes[path][0]) + 2200
        self.columns = self.place_columns(xs, plates, width)
        columns = self.columns

        # pairs centred on one axis
        self.rails = []
        channels, y = [], 0
        for (blocks, *_), (placed, pair_width), left in zip(pairs, arranged, lefts):
            found, y = self.pair(blocks, y, {path: x + left for path, x in placed.items()}, left, pair_width)
            channels += found
            y += 500

        # MIM row over the latch outputs' tracks
        outputs = [ty for tracks, _ in channels for net, ty in tracks.items() if net in self.critical[0]]
        cap_y = sum(outputs) // len(outputs) + 2100
        plates, tabs = self.caps(cap_y, cap_x)
        strap_y = cap_y - 2950
        spans = {}
        for tracks, _ in channels:
            for net, ty in tracks.items():
                spans.setdefault(net, []).append(ty)
        for net, (_, py) in plates.items():
            spans[net].append(py)

        # split nets joined under the bottom rail, every half's column down to the lowest join
        joins = {net: -900 - index * TRACK_PITCH for index, net in enumerate(sorted(self.split, key=twin_order))}
        bottom = min(joins.values(), default=0) - 250
        for net, jy in joins.items():
            ends = [columns[net + half][0] for half in '<>']
            self.box(METAL4, min(ends) - 200, jy - TRACK // 2, max(ends) + 200, jy + TRACK // 2)
            for x in ends:
                self.square(VIA3, x, jy, VIA)
            for half in '<>':
                spans[net + half].append(bottom + 250)

        # tracks out to their columns, columns with Via2
        for tracks, pins in channels:
            for net, ty in tracks.items():
                xs = [x for name, x, _ in pins if name == net]
                if net in columns and len(spans[net]) > 1:
                    for x in columns[net]:
                        xs.append(x)
                        self.square(VIA2, x, ty, VIA)
                x0, x1 = extent(xs)
                self.box(METAL2, x0, ty - TRACK // 2, x1, ty + TRACK // 2)
        for net, found in columns.items():
            if net in POWER or len(spans[net]) < 2:
                continue
            for x in found:
                self.box(METAL3, x - TRACK // 2, min(spans[net]) - 250, x + TRACK // 2, max(spans[net]) + 250)

        # Power: rails out to both columns, MIM bottom plates on a Metal4 strap. Every rail
        # and the strap reach both sides alike, so that the twins see mirrored supplies.
        top = self.rails[-1][1] + RAIL
        (vss,), (vdd,) = columns['vss'], columns['vdd']
        for x in (vss, vdd):
            self.box(METAL3, x - POWER_COLUMN // 2, 0, x + POWER_COLUMN // 2, top)
        for vss_rail, vdd_rail, *_ in self.rails:
            for rail, x in ((vss_rail, vss), (vdd_rail, vdd)):
                self.box(METAL1, vss - 600, rail, vdd + 600, rail + RAIL)
                self.box(METAL2, x - 420, rail + 100, x + 420, rail + RAIL - 100)
                for dx in (-220, 220):
                    self.square(VIA1, x + dx, rail + RAIL // 2, VIA)
                    self.square(VIA2, x + dx, rail + RAIL // 2, VIA)
        self.box(METAL4, min(vss, *tabs) - 300, strap_y - 200, max(vdd, *tabs) + 300, strap_y + 200)
        self.via(VIA3, vss, strap_y, METAL3, METAL4)
        self.label(channels, columns, bottom)

    # One Metal3 column for each net that leaves its row, on its own x over the whole
    # height, so that the tracks can be packed before the columns are drawn. A net and
    # its twin take mirrored places, and no column comes near a MIM's own. A net that is
    # its own twin takes the axis, or else a mirrored pair of columns.
    def place_columns(self, xs, plates, width):
        columns = {'vss': [-1500], 'vdd': [width + 1500], **{net: [x] for net, x in plates.items()}}
        taken = []

        def free(x):
            return all(abs(x - other) >= COLUMN_PITCH for other in taken) and \
                all(abs(x - plate) >= 2 * COLUMN_PITCH for plate in plates.values()) and 0 <= x <= width

        for net in sorted(self.shared - set(columns), key=lambda net: (-len(xs.get(net, [])), twin_order(net))):
            if net in columns:
                continue
            partner = twin(net)
            found = sorted(xs[net])
            start = width // 2 if partner == net else found[len(found) // 2]
            for step in range(1000):
                x = 5 * round((start + (step + 1) // 2 * (1 if step % 2 else -1) * COLUMN_PITCH) / 5)
                if partner == net and 2 * x == width and free(x):
                    columns[net] = [x]
                    taken.append(x)
                    break
                if free(x) and free(width - x) and abs(2 * x - width) >= COLUMN_PITCH:
                    if partner == net:
                        columns[net] = [x, width - x]
                    else:
                        columns[net], columns[partner] = [x], [width - x]
                    taken += [x, width - x]
                    break
        return columns

    # Port labels: a split port at the foot of its home half's column (a on the left, b on
    # the right), any other on its first track at the outer pin, supplies on their columns.
    def label(self, channels, columns, bottom):
        for port in self.ports:
            if port in POWER:
                x, y = columns[port][0], self.rails[0][0] + RAIL // 2
                layer = METAL3
            elif port in self.split:
                half = '<' if twin_order(port)[1] is False else '>'
                x, y = columns[port + half][0], bottom + 100
                layer = METAL3
            else:
                tracks, pins = next((tracks, pins) for tracks, pins in channels if port in tracks)
                found = [x for name, x, _ in pins if name == port]
                x, y = min(found) if 2 * sum(found) < len(found) * self.width else max(found), tracks[port]
                layer = METAL2
            pin, text = PINS[layer]
            self.top.shapes(self.layout.layer(*pin)).insert(pya.Box(x - 100, y - 100, x + 100, y + 100))
            self.top.shapes(self.layout.layer(*text)).insert(pya.Text(port, pya.Trans(x, y)))

        # Inner nets get a text label without a pin, named as the extracted netlist names them
        # (xslow_a/x becomes xslow_a_x), so that their names never depend on how LVS pairs twins.
        named = set(self.ports) | set(POWER)
        for tracks, pins in channels:
            for net, y in tracks.items():
                name = net.rstrip('<>')
                if name in named:
                    continue
                named.add(name)
                x = min(x for found, x, _ in pins if found == net)
                self.top.shapes(self.layout.layer(*PINS[METAL2][1])).insert(pya.Text(name.replace('/', '_'), pya.Trans(x, y)))


def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, 'sg13g2')
    view.load_layer_props(os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 520, 640)


os.makedirs('build/layout', exist_ok=True)
os.makedirs('doc', exist_ok=True)
for name in CELLS:
    layout = pya.Layout()
    layout.technology_name = 'sg13g2'
    stage = Stage(layout, name)
    stage.draw()
    gds = f'build/layout/{name}.gds'
    layout.write(gds)
    picture(gds, f'doc/layout_{name}.png')
    box = stage.top.dbbox()
    print(f'{name}: {box.width():.2f} x {box.height():.2f} um')
