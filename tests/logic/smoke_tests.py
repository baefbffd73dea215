import cocotb, os
from harness import Loop
from core_tests import model, PI_STEP_S
from wires import code_spread


@cocotb.test()
async def smoke(dut):
    cfg = int(os.environ.get("CFG", "0x6e"), 0)
    for bias in [int(b) for b in os.environ.get("BIASES", "0").split(",")]:
        for start in (0, 40):
            lane = model(seed=start + 3, data_delay_s=start * PI_STEP_S)
            loop = Loop(dut, lane)
            await loop.reset()
            loop.write("vote_bias", bias & 0xFF)
            loop.write("cdr_config", cfg)
            r = await loop.run(5000, until=lambda r: r.locked)
            await loop.run(2048)
            codes = [(x.code - start) % 64 for x in loop.records[-2048:]]
            sp = code_spread(codes)
            print("RESULT", bias, start, sp[2], ",".join(f"{c}:{n}" for c, n in sp[3].items()))
