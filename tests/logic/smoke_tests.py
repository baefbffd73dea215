import cocotb, os
from harness import Loop
from core_tests import model, PI_STEP_S
from wires import code_spread


@cocotb.test()
async def smoke(dut):
    for bias in [int(b) for b in os.environ.get("BIASES", "0").split(",")]:
        for start in (0, 16, 40):
            lane = model(seed=start + 3, data_delay_s=start * PI_STEP_S)
            loop = Loop(dut, lane)
            await loop.reset()
            loop.write("vote_bias", bias & 0xFF)
            r = await loop.run(5000, until=lambda r: r.locked)
            t = loop.since_release(r)
            await loop.run(2000)
            sp = code_spread([x.code for x in loop.records[-2000:]])
            print("RESULT bias", bias, "start", start, "locked", r.locked, "lock %.2f" % t, sp, "err", loop.records[-1].err_count)
