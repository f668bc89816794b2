"""Co-simulation wrapper with one MAN_PI write, as the code walk bench builds it."""
import cocotb

from test_tx_cosim import fields, run, T2


def short_way(start, end):
    """Codes from start to end the short way round the 128-code turn, both ends included."""
    step = 1 if (end - start) % 128 <= 64 else -1
    codes = [start]
    while codes[-1] != end:
        codes.append((codes[-1] + step) % 128)
    return codes


@cocotb.test()
async def write_reaches_the_code_bus(dut):
    """pi_code holds MAN_PI until the write lands, on word_clk rise WRITE_WORDS + 3 after the
    word domain's release, then moves only through the codes between MAN_PI and WRITE_PI and
    ends at WRITE_PI; dcc never moves."""
    start, end = int(dut.MAN_PI.value), int(dut.WRITE_PI.value)
    words, man_dcc = int(dut.WRITE_WORDS.value), int(dut.MAN_DCC.value)
    tco = int(dut.TCO_CODE_PS.value)
    t_rel, _, log = await run(dut, 4 * words + 80)

    # Collect the code bus from the first defined output on
    values = [(0, log[0][1])] + [(t, new) for t, _, new in log]
    assert all(v.is_resolvable for _, v in values), "X or Z on the outputs after the start"
    pis = [(t, fields(int(v))[2]) for t, v in values]
    dccs = {fields(int(v))[3] for _, v in values}
    changes = [(t, b) for (_, a), (t, b) in zip(pis, pis[1:]) if a != b]
    seen = [pis[0][1]] + [c for _, c in changes]
    print(f"# pi_code seen {seen}, changes at {[t for t, _ in changes]} ps", flush=True)

    # Write lands on the word domain's edge WRITE_WORDS + 3; the loop follows a word later and
    # the bus a ck0 cycle and the clock-to-output after that
    first_edge = (t_rel // T2 + 2) * T2 + 2 * T2
    landed = first_edge + 2 * T2 * (words + 2)
    earliest = landed + 2 * T2 + T2 + tco
    assert seen[0] == start, f"pi_code starts at {seen[0]}, not MAN_PI {start}"
    assert dccs == {man_dcc}, f"dcc moved: {sorted(dccs)}"
    assert changes, "the write never reached the code bus"
    assert changes[0][0] >= earliest, \
        f"pi_code moved at {changes[0][0]} ps, before the write could reach it ({earliest} ps)"
    assert seen[-1] == end, f"pi_code ends at {seen[-1]}, not WRITE_PI {end}"
    path = short_way(start, end)
    assert all(c in path for c in seen), f"codes off the short way from {start} to {end}: {seen}"
