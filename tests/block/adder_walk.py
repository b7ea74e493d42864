# Adder stage through four-phase handshakes

import cocotb
from cocotb.triggers import Timer

BITS = 4
WORDS = 1 << (2 * BITS + 1)
STEP_NS = 1
WAIT_STEPS = 200
REPORT_EVERY = 64


def reference(a, b, carry):
    total = a + b + carry
    return total & ((1 << BITS) - 1), total >> BITS


def word_order():
    """Every word once, counting up with a as the high bits and carry in as the low one."""
    return [(word >> 5 & 0xF, word >> 1 & 0xF, word & 1) for word in range(WORDS)]


def level(signal):
    text = str(signal.value)
    if any(bit not in "01" for bit in text):
        raise AssertionError(f"{signal._name} is {text}")
    return int(text, 2)


class Stage:
    def __init__(self, dut):
        self.dut = dut

    def drive(self, word):
        """DATA of a word on the input rails, or NULL for None."""
        dut = self.dut
        if word is None:
            for rails in (dut.a_t, dut.a_f, dut.b_t, dut.b_f):
                rails.value = 0
            dut.cin_t.value = 0
            dut.cin_f.value = 0
            return
        a, b, carry = word
        dut.a_t.value, dut.a_f.value = a, ~a & 0xF
        dut.b_t.value, dut.b_f.value = b, ~b & 0xF
        dut.cin_t.value, dut.cin_f.value = carry, 1 - carry

    def outputs(self):
        dut = self.dut
        return level(dut.s_t), level(dut.s_f), level(dut.cout_t), level(dut.cout_f)

    def complete(self):
        s_t, s_f, cout_t, cout_f = self.outputs()
        return (s_t | s_f) == 0xF and cout_t | cout_f == 1

    def null(self):
        return self.outputs() == (0, 0, 0, 0)

    async def wait(self, condition, what):
        for _ in range(WAIT_STEPS):
            if condition():
                return
            await Timer(STEP_NS, "ns")
        raise AssertionError(f"no {what} after {WAIT_STEPS} steps of {STEP_NS} ns")


@cocotb.test()
async def every_word(dut):
    stage = Stage(dut)

    # reset to NULL with the consumer asking for DATA
    dut.rst.value = 1
    dut.ki.value = 1
    stage.drive(None)
    await Timer(10, "ns")
    assert stage.null(), f"outputs not NULL under reset: {stage.outputs()}"
    dut.rst.value = 0
    await stage.wait(lambda: level(dut.ko) == 1, "request for DATA after reset")

    errors = []
    for done, word in enumerate(word_order(), start=1):
        # producer: DATA, consumer: check it and ask for NULL
        stage.drive(word)
        await stage.wait(stage.complete, f"complete DATA for a b cin = {word}")
        s_t, s_f, cout_t, cout_f = stage.outputs()
        expected = reference(*word)
        if s_t & s_f or cout_t & cout_f:
            errors.append(f"a b cin = {word}: both rails high, s_t {s_t:04b} s_f {s_f:04b} cout {cout_t}{cout_f}")
        elif (s_t, cout_t) != expected:
            errors.append(f"a b cin = {word}: sum {s_t} carry {cout_t}, reference {expected[0]} {expected[1]}")
        await stage.wait(lambda: level(dut.ko) == 0, f"request for NULL after {word}")
        dut.ki.value = 0

        # producer: NULL, consumer: ask for the next DATA
        stage.drive(None)
        await stage.wait(stage.null, f"NULL after {word}")
        await stage.wait(lambda: level(dut.ko) == 1, f"request for DATA after NULL of {word}")
        dut.ki.value = 1

        if done % REPORT_EVERY == 0:
            dut._log.info(f"words done: {done} of {WORDS}, {len(errors)} wrong")

    for error in errors[:20]:
        dut._log.error(error)
    assert not errors, f"{len(errors)} of {WORDS} words wrong"
    dut._log.info(f"all {WORDS} words right")
