import cocotb, os
from harness import Loop
from core_tests import model, PI_STEP_S
from wires import code_spread


@cocotb.test()
async def smoke(dut):
    cfg = int(os.environ.get("CFG", "0x4e"), 0)
    for bias in [int(b) for b in os.environ.get("BIASES", "0").split(",")]:
        for start in (0, 16, 40, 56):
            lane = model(seed=start + 3, data_delay_s=start * PI_STEP_S)
            loop = Loop(dut, lane)
            await loop.reset()
            loop.write("vote_bias", bias & 0xFF)
            loop.write("cdr_config", cfg)
            r = await loop.run(5000, until=lambda r: r.locked)
            t = loop.since_release(r)
            await loop.run(2048)
            codes = [x.code for x in loop.records[-2048:]]
            sp = code_spread(codes)
            mean = sum(((c - codes[0] + 32) % 64) - 32 for c in codes) / len(codes) + codes[0]
            off = ((mean - (21.8 + start)) + 16) % 32 - 16
            print("RESULT bias", bias, "start", start, "locked", r.locked, "lock %.2f" % t, "offset %.1f" % off, "pp", sp[2], sp[3], "err", loop.records[-1].err_count)
