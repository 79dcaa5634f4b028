from toucan import pumptransfer


def main(run_dir):
    return pumptransfer.main(run_dir)
