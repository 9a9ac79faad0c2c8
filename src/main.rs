// Wulex command line

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    std::process::exit(wulex::cli::run(&args));
}
