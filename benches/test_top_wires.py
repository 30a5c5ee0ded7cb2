import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "top_wires.py")

TOP = """* two blocks and the path
.subckt clock_path vctrl b0 b1 b2 b3 b4 b5 en s0 s1 ck clk_out vdda vcore vss
xbias en vbp vdda vss bias
xring vctrl b0 b1 b2 b3 b4 b5 vbp ck vcore vss ring
xodiv ck en s0 s1 odiv_out vdda vss outdiv
xobuf odiv_out clk_out vcore vss outbuf
.ends

.subckt elkdroopclock ref_in b0 b1 b2 b3 b4 b5 hold en s0 s1 clk_out ref_clk div_clk div4 lo hi vctrl vdda vcore vss
xrx ref_in ref_clk vdda vss ref_rx
xpd ref_clk div_clk hold pd_out vdda vss xor_pd
xlf pd_out vctrl vss lpf
xpath vctrl b0 b1 b2 b3 b4 b5 en s0 s1 ck clk_out vdda vcore vss clock_path
xdiv ck div_clk div4 vdda vss div16
xwin vctrl en lo hi vdda vss vwin
.ends
"""

BLOCKS = {
    "bias": "en vbp vdda vss", "ring": "vctrl b0 b1 b2 b3 b4 b5 vbp ck vcore vss",
    "outdiv": "ck en s0 s1 out vdda vss", "outbuf": "in out vcore vss", "ref_rx": "in out vdda vss",
    "xor_pd": "ref fb hold out vdda vss", "lpf": "in out vss", "div16": "ck div div4 vdda vss",
    "vwin": "vctrl en lo hi vdda vss",
}


def extraction(name, ports, caps):
    lines = [f"* {name}, extracted", f".subckt {name} {ports}"]
    lines += [f"Cw{k} {a} {b} {value}" for k, (a, b, value) in enumerate(caps)]
    return "\n".join(lines + [".ends", ""])


class TopWires(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.top = self.write("top.spice", TOP)

        # every block 1 fF on each pin, the ring 3 fF on ck and the divider 2 fF on ck
        self.blocks = {}
        for name, ports in BLOCKS.items():
            caps = [(pin, "vss", "1e-15") for pin in ports.split() if pin not in ("vdda", "vcore", "vss")]
            if name == "ring":
                caps = [(a, b, "3e-15" if a == "ck" else v) for a, b, v in caps]
            if name == "div16":
                caps = [(a, b, "2e-15" if a == "ck" else v) for a, b, v in caps]
            self.blocks[name] = self.write(f"{name}.spice", extraction(name, ports, caps))

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def run_script(self, macro_caps, blocks=None):
        macro = self.write("macro.spice", extraction("elkdroopclock", "ref_in vdda vss", macro_caps))
        out = os.path.join(self.folder, "out.spice")
        items = [f"{name}={path}" for name, path in (blocks or self.blocks).items()]
        done = subprocess.run([sys.executable, SCRIPT, self.top, macro, out] + items,
                              capture_output=True, text=True)
        text = open(out).read() if done.returncode == 0 else ""
        return done, text

    def everything(self, extra):
        """Macro capacitance equal to the blocks' own on every net, plus extra (net: fF)."""
        pins = {"ck": 3 + 1 + 2, "vbp": 2, "xpath_odiv_out": 2, "clk_out": 1, "ref_clk": 2, "div_clk": 2,
                "pd_out": 2, "vctrl": 3, "ref_in": 1, "hold": 1, "div4": 1, "lo": 1, "hi": 1, "en": 3,
                "s0": 1, "s1": 1}
        pins.update({f"b{k}": 1 for k in range(6)})
        pins["xpath_vbp"] = pins.pop("vbp")
        caps = []
        for net, value in pins.items():
            caps.append((net, "vss", f"{(value + extra.get(net, 0.0)) * 1e-15:.6e}"))
        return caps

    def wire(self, text, scope, net):
        inside = None
        for line in text.splitlines():
            words = line.split()
            if words[:1] == [".subckt"]:
                inside = words[1]
            elif inside == scope and words[:1] == [f"cw_{net}"]:
                return words[3]
        return None

    def test_wire_is_macro_less_blocks(self):
        done, text = self.run_script(self.everything({"ck": 5.0, "div_clk": 0.5, "xpath_vbp": 1.25}))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(self.wire(text, "clock_path", "ck"), "5.00f")
        self.assertEqual(self.wire(text, "clock_path", "vbp"), "1.25f")
        self.assertEqual(self.wire(text, "elkdroopclock", "div_clk"), "0.50f")
        self.assertEqual(self.wire(text, "elkdroopclock", "ref_clk"), "0.00f")
        self.assertIsNone(self.wire(text, "elkdroopclock", "ck"))

    def test_coupling_counts_on_both_nets(self):
        caps = self.everything({}) + [("ref_clk", "div_clk", "4e-15")]
        done, text = self.run_script(caps)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(self.wire(text, "elkdroopclock", "ref_clk"), "4.00f")
        self.assertEqual(self.wire(text, "elkdroopclock", "div_clk"), "4.00f")

    def test_variants_keep_their_wires(self):
        done, text = self.run_script(self.everything({"ck": 5.0, "xpath_odiv_out": 3.0, "vctrl": 2.0}))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn(".subckt ring_path vctrl b0 b1 b2 b3 b4 b5 en ck vdda vcore vss", text)
        self.assertEqual(self.wire(text, "ring_path", "ck"), "5.00f")
        self.assertIsNone(self.wire(text, "ring_path", "odiv_out"))
        self.assertEqual(self.wire(text, "clock_path", "odiv_out"), "3.00f")
        self.assertIn("xpath vctrl b0 b1 b2 b3 b4 b5 en ck vdda vcore vss ring_path", text)
        self.assertEqual(self.wire(text, "loop_alone", "vctrl"), "2.00f")

    def test_macro_under_blocks_fails(self):
        done, _ = self.run_script(self.everything({"hold": -0.5}))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("hold", done.stderr)

    def test_garbled_capacitor_fails(self):
        caps = self.everything({}) + [("ref_clk", "vss", "lots")]
        done, _ = self.run_script(caps)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("unreadable", done.stderr)

    def test_missing_net_fails(self):
        caps = [cap for cap in self.everything({}) if cap[0] != "div4"]
        done, _ = self.run_script(caps)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("div4", done.stderr)

    def test_missing_block_fails(self):
        blocks = dict(self.blocks)
        del blocks["vwin"]
        done, _ = self.run_script(self.everything({}), blocks)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("vwin", done.stderr)


if __name__ == "__main__":
    unittest.main()
