# Offset sigma over the mismatch samples
import statistics


def postprocess(results, conditions):
    # The sign-off run takes the sample standard deviation, so this does too
    samples = results["vos"]
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} offset samples, too few for a sigma")
    return {"offset": [statistics.stdev(samples)]}
