// Wulex command line

fn main() {
    if let Err(error) = wulex::spice::end_children_on_signals() {
        eprintln!("wulex: can't take the stop signals: {error}");
        std::process::exit(1);
    }
    let args: Vec<String> = std::env::args().skip(1).collect();
    std::process::exit(wulex::cli::run(&args));
}
