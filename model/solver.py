"""ngspice's KLU solver with a fallback to the default one."""

KLU = ".option klu"


def without_klu(body):
    return "\n".join(line for line in body.splitlines() if line.strip().lower() != KLU) + "\n"


def klu_fallback(run, name, body, folder, errors):
    """Runs a deck that asks for KLU through run(name, body, folder), and where that run fails, runs it again
    under the default solver as name_sparse. Returns what the run that finished returned.

    KLU can find a singular matrix where the default solver does not: the oscillator's operating point at ss,
    1.14 V and -40 C failed under it at an rppd node inside the varactor's gate resistor.
    """
    if KLU not in (line.strip().lower() for line in body.splitlines()):
        return run(name, body, folder)
    try:
        return run(name, body, folder)
    except errors as error:
        print(f"note: ngspice {name} failed under KLU and runs again under the default solver ({error})",
              flush=True)
    return run(f"{name}_sparse", without_klu(body), folder)
