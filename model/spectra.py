import numpy as np

# a device's own generators, which its total already holds
MOS_PARTS = ("id", "1overf", "igs", "igd", "igb", "rd", "rs", "rg", "rbpd", "rbps", "rbpb", "rbsb", "rbdb")
RESISTOR_PARTS = ("_1overf", "_thermal")


class SpectrumError(ValueError):
    pass


def device_noise(vectors):
    """Each device's output noise density by its instance path, from a noise run's spectrum plot."""
    devices = {}
    for name, values in vectors.items():
        if name.startswith("onoise."):
            path = name[len("onoise."):]
            if path.rsplit(".", 1)[-1] in MOS_PARTS:
                continue
        elif name.startswith("onoise_") and not name.startswith(("onoise_spectrum", "onoise_total")):
            path = name[len("onoise_"):]
            if path.endswith(RESISTOR_PARTS):
                continue
        else:
            continue
        # the path starts with the device's kind letter
        devices[path.split(".", 1)[1] if "." in path else path] = np.asarray(values, dtype=float)
    if not devices:
        raise SpectrumError("the noise run holds no device's noise; was it run with its last argument 1?")
    return devices


def group_noise(devices, prefix):
    """Root-sum-square of every device under an instance path."""
    members = [values for path, values in devices.items() if path.startswith(prefix)]
    if not members:
        raise SpectrumError(f"no device under {prefix} makes noise")
    return np.sqrt(sum(values ** 2 for values in members))
